# Tone across a tuning run

This page is written by benches/tune_tone.py from the output of `make tune-tone`.

The whole top cell runs as transistors at tt, with a 1 MHz tone of 15 uA peak from 3 us, through the power-up run of the tuning loop and one requested run.

## Results

Run on 2026-12-23 at commit 588428c with `make tune-tone`, which executes the command below.

    signoff sim benches/records.toml tune_tone --corner tt --samples 0 -j 1 --out build/records/tune_tone

The run gave no figures. It stopped with:

    doAnalyses: TRAN:  Timestep too small; time = 2.4e-06, timestep = 6.25e-21: trouble with node "inn"
