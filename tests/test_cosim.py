import subprocess
from pathlib import Path

import pytest

from benches import retention, tuning
from secleap.spice import run, values

ROOT = Path(__file__).resolve().parent.parent
STEP = 200e-9
START = 300e-9

DECK = """\
* tuner alone with auto low, the trim pins walked through one-hot codes and their complements
.param vdd=1.2
.include {controller}
vdd vdd 0 {{vdd}}
vclk clk_drive 0 pulse(0 {{vdd}} 100n 200p 200p 12.3n 25n)
rclk clk_drive clk 50
cclk clk 0 0.2p
vrst rst_n 0 pwl(0 0 110n 0 110.2n {{vdd}})
vtune tune 0 0
vauto auto 0 0
vpd pd 0 0
vcomp comp 0 0
{trims}
xlogic clk rst_n tune auto pd trim0 trim1 trim2 trim3 comp code0 code1 code2 code3
+ master_code0 master_code1 master_code2 master_code3 reset chop zero strobe rest done vdd 0 tuner
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
.control
tran 1n {stop}
{measures}
.endc
.end
"""


@pytest.fixture(scope="module")
def compiled():
    built = subprocess.run(["make", "-s", "logic"], cwd=ROOT, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    return ROOT / tuning.COMPILED


def trim_sources(codes):
    lines = []
    for bit in range(4):
        points = ["0 0"]
        for step, code in enumerate(codes):
            level = "{vdd}" if (code >> bit) & 1 else "0"
            time = START + step * STEP
            points.append(f"{time:.9g} {points[-1].split()[-1]} {time + 0.2e-9:.9g} {level}")
        lines.append(f"vtrim{bit} trim{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def test_each_trim_pin_reaches_its_own_code_pin(compiled, tmp_path):
    codes = [1, 2, 4, 8, 14, 13, 11, 7]
    measures = "\n".join(f"meas tran code{bit}_{step} find v(code{bit}) at={START + (step + 1) * STEP - 10e-9:.9g}"
                         for step in range(len(codes)) for bit in range(4))
    controller = tuning.controller(ROOT, tmp_path)
    deck = DECK.format(controller=controller, trims=trim_sources(codes), measures=measures,
                       stop=f"{START + len(codes) * STEP:.9g}")
    found = values(run(deck, tmp_path, "ports"))
    for step, code in enumerate(codes):
        read = sum(int(found[f"code{bit}_{step}"] > 0.6) << bit for bit in range(4))
        assert read == code, f"trim pins at {code:04b} gave code pins {read:04b}"
        assert all(found[f"code{bit}_{step}"] < 0.05 or found[f"code{bit}_{step}"] > 1.15 for bit in range(4))


def test_controller_fills_in_the_compiled_netlist(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "tuner_cosim.spice").write_text('sim_args=["$ROOT/build/tuner/tuner_cosim.vvp"]\n')
    (tmp_path / "build" / "tuner").mkdir(parents=True)
    (tmp_path / "build" / "tuner" / "tuner_cosim.vvp").write_text("")
    path = tuning.controller(tmp_path, tmp_path / "run")
    assert path.read_text() == f'sim_args=["{tmp_path.resolve()}/build/tuner/tuner_cosim.vvp"]\n'


@pytest.mark.parametrize("bench", [tuning, retention])
def test_bench_without_the_compiled_netlist_stops(bench, tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "tuner_cosim.spice").write_text((ROOT / tuning.CONTROLLER).read_text())
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr("sys.argv", ["bench"])
    for name, value in {"SIGNOFF_DIR": tmp_path / "run", "SIGNOFF_HEADER": tmp_path / "header.spice",
                        "SIGNOFF_NETLIST": tmp_path / "cells.spice", "SIGNOFF_VDD": "1.2",
                        "SIGNOFF_PROCESS": "tt"}.items():
        monkeypatch.setenv(name, str(value))
    with pytest.raises(SystemExit) as stopped:
        bench.main()
    assert stopped.value.code not in (None, 0)
    assert "tuner_cosim.vvp" in str(stopped.value.code) and "make logic" in str(stopped.value.code)
    assert not (tmp_path / "run" / "run.sp").exists()
