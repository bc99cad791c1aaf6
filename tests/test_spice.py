from pathlib import Path

import pytest

from secleap import spice

CASES = Path(__file__).parent / "cases"

DIVIDER = """divider
v1 a 0 dc 1.2
r1 a b 1k
r2 b 0 2k
.control
op
let ratio = v(b)/v(a)
print ratio
echo "threads = $num_threads"
.endc
.end
"""


def test_read_table_divider_case():
    table = spice.read_table(CASES / "divider_dc.txt", 4)
    assert table.shape == (4, 4)
    assert table[:, 0] == pytest.approx([0.3, 0.6, 0.9, 1.2])
    assert table[:, 1] == pytest.approx([0.2, 0.4, 0.6, 0.8])
    assert table[:, 3] == pytest.approx([0.1, 0.2, 0.3, 0.4])


def test_read_vectors_real():
    scale, values = spice.read_vectors(CASES / "divider_dc.txt", 2)
    assert scale == pytest.approx([0.3, 0.6, 0.9, 1.2])
    assert values[:, 0] == pytest.approx(2 * scale / 3)
    assert values[:, 1] == pytest.approx(scale / 3)


def test_read_vectors_complex():
    freq, values = spice.read_vectors(CASES / "rc_ac.txt", 1, complex_values=True)
    assert freq == pytest.approx([0.5e6, 1e6, 1.5e6])
    assert values[:, 0] == pytest.approx(1 / (1 + 1j * freq / 1e6), abs=1e-6)


def test_read_vectors_wrong_layout_raises(tmp_path):
    with pytest.raises(ValueError):
        spice.read_vectors(CASES / "divider_dc.txt", 1)
    with pytest.raises(ValueError):
        spice.read_vectors(CASES / "divider_dc.txt", 2, complex_values=True)
    with pytest.raises(ValueError):
        spice.read_vectors(CASES / "rc_ac.txt", 1)

    # second vector on a scale of its own
    path = tmp_path / "mixed.txt"
    path.write_text(" 1.0e-9  2.0e-1  1.0e-9  3.0e-1  4.0e-1  5.0e-1\n")
    with pytest.raises(ValueError, match="scale"):
        spice.read_vectors(path, 2, complex_values=True)


@pytest.mark.parametrize(
    "text",
    [
        " 1.0e-9  2.0e-1  1.0e-9  3.0e-1\n 2.0e-9  2.x0e-1  2.0e-9  3.0e-1\n",
        " 1.0e-9  2.0e-1  1.0e-9  3.0e-1\n 2.0e-9  2.0e-1  2.0e-9\n",
        " 1.0e-9  2.0e-1  1.0e-9  3.0e-1  4.0e-1\n",
        " 1.0e-9  nan  1.0e-9  3.0e-1\n",
        "",
        "\n\n",
    ],
    ids=["garbled", "short", "long", "nan", "empty", "blank"],
)
def test_bad_table_raises(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        spice.read_table(path, 4)


def test_missing_table_raises(tmp_path):
    with pytest.raises(ValueError):
        spice.read_table(tmp_path / "absent.txt", 4)


def test_values():
    log = (
        "Circuit: divider\n"
        "No. of Data Rows : 1\n"
        "gain_db = -3.0103\n"
        "  fc_mhz=1.0e1\n"
        "v(b) = 8.000000e-01\n"
        "vmax                =  9.998452e-01 at=  1.252800e-06\n"
        "band = narrow\n"
        "step_max_pct = 3.9 %\n"
    )
    assert spice.values(log) == {"gain_db": -3.0103, "fc_mhz": 10.0}


def test_values_rejects_nan():
    with pytest.raises(ValueError):
        spice.values("gain_db = nan\n")


def test_run_divider(tmp_path):
    log = spice.run(DIVIDER, tmp_path, "divider")
    assert (tmp_path / "divider.sp").read_text() == DIVIDER
    assert (tmp_path / "divider.log").read_text() == log
    assert spice.values(log)["ratio"] == pytest.approx(2 / 3, rel=1e-6)
    assert spice.values(log)["threads"] == 1


def test_run_carries_the_user_spiceinit(tmp_path, monkeypatch):
    user = tmp_path / "user"
    user.mkdir()
    (user / ".spiceinit").write_text("set ratio_scale=3\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(user))
    deck = DIVIDER.replace("print ratio", "echo \"scale = $ratio_scale\"\necho \"threads = $num_threads\"")
    log = spice.run(deck, tmp_path / "run", "divider")
    assert spice.values(log)["scale"] == 3
    assert spice.values(log)["threads"] == 1


def test_run_writes_the_wrdata_cases(tmp_path):
    spice.run((CASES / "wrdata.sp").read_text(), tmp_path, "wrdata")
    for name, columns in (("divider_dc.txt", 4), ("rc_ac.txt", 3)):
        fresh = spice.read_table(tmp_path / name, columns)
        assert fresh == pytest.approx(spice.read_table(CASES / name, columns), rel=1e-6, abs=1e-12)


def test_run_syntax_error_raises(tmp_path):
    deck = DIVIDER.replace("r2 b 0 2k", "x2 b 0 nosuch")
    with pytest.raises(RuntimeError, match="broken"):
        spice.run(deck, tmp_path, "broken")


@pytest.mark.parametrize(
    "old, new",
    [("print ratio", "prnt ratio"), ("print ratio", "print v(zz)"), ("r2 b 0 2k", "r2 b")],
    ids=["unknown command", "unknown vector", "short element"],
)
def test_run_error_with_zero_exit_raises(tmp_path, old, new):
    # ngspice exits 0 on these, so only the log shows the fault
    with pytest.raises(RuntimeError, match="reported"):
        spice.run(DIVIDER.replace(old, new), tmp_path, "quiet")
