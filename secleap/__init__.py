"""Synthesis and measurement helpers for the secleap leap-frog filter."""
