#!/usr/bin/env python3
import concurrent.futures
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "tables"
SCRATCH = ROOT / "build" / "tables"

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS = {
    "tt": ("mos_tt", 27),
    "ss_cold": ("mos_ss", -40),
    "ff_hot": ("mos_ff", 85),
}
LENGTHS_UM = (0.13, 0.25, 0.5, 1.0, 2.0)
WIDTH_UM = 10.0
FINGER_MAX_UM = 5.0
RAIL = 1.2
VDS = 0.6
VGS_START, VGS_STOP, VGS_STEP = 0.1, 1.2, 0.01
POINTS = round((VGS_STOP - VGS_START) / VGS_STEP) + 1
JOBS = 3
SIZE_LIMIT = 100_000

OP_VARIABLES = ("ids", "gm", "gds", "vth", "vdss", "cgg", "cgsol", "cgdol")
COLUMNS = ("l_um", "vgs", "id", "gm", "gm_id", "id_w", "gds", "gm_gds",
           "cgg", "ft", "vth", "vdsat")


def fail(message):
    sys.exit(f"sweep.py: {message}")


def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set (it must point at the folder holding ihp-sg13g2)")
    ngspice_dir = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    corner_lib = ngspice_dir / "models" / "cornerMOSlv.lib"
    if not corner_lib.is_file():
        fail(f"{corner_lib} is missing, check PDK_ROOT")
    osdi = sorted((ngspice_dir / "osdi").glob("*.osdi"))
    if not osdi:
        fail(f"no OSDI models in {ngspice_dir / 'osdi'}")
    return corner_lib, osdi


def fingers():
    return math.ceil(WIDTH_UM / FINGER_MAX_UM - 1e-9)


def probe(index, device, variable):
    return f"@n.xm{index}.n{device}[{variable}]"


def deck(device, corner, corner_lib):
    section, temperature = CORNERS[corner]
    pmos = device.endswith("pmos")
    lines = [
        f"{device} {corner} table sweep",
        f".lib {corner_lib} {section}",
        f".temp {temperature}",
        ".option reltol=1e-4",
        "",
    ]

    # bias, swept variable is |vgs| for both types
    if pmos:
        lines += [
            f"vrail rail 0 {RAIL}",
            f"vdrain rail d {VDS}",
            f"vgate rail g {VGS_START}",
        ]
        source = "rail"
    else:
        lines += [
            f"vdrain d 0 {VDS}",
            f"vgate g 0 {VGS_START}",
        ]
        source = "0"

    for index, length in enumerate(LENGTHS_UM, start=1):
        lines.append(f"xm{index} d g {source} {source} {device} "
                     f"w={WIDTH_UM}u l={length}u ng={fingers()}")

    probes = [probe(index, device, variable)
              for index in range(1, len(LENGTHS_UM) + 1)
              for variable in OP_VARIABLES]
    lines += [
        "",
        ".control",
        "save " + " ".join(probes),
        f"dc vgate {VGS_START} {VGS_STOP} {VGS_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "wrdata sweep.dat " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(device, corner, corner_lib, osdi, ngspice):
    folder = SCRATCH / f"{device}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.dat").unlink(missing_ok=True)

    # ngspice reads .spiceinit from its working folder, which keeps the
    # user's own init file and the kit's relative sourcepath out of the run
    init = ["set num_threads=1"] + [f"osdi '{path}'" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "sweep.cir").write_text(deck(device, corner, corner_lib))

    with open(folder / "sweep.log", "w") as log:
        result = subprocess.run([ngspice, "-b", "sweep.cir"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT,
                                timeout=600)
    data = folder / "sweep.dat"
    if result.returncode != 0 or not data.is_file():
        fail(f"ngspice failed for {device} {corner}, see {folder / 'sweep.log'}")
    return parse(data, device, corner)


def parse(data, device, corner):
    lines = data.read_text().split("\n")
    expected = [probe(index, device, variable)
                for index in range(1, len(LENGTHS_UM) + 1)
                for variable in OP_VARIABLES]
    header = lines[0].split()
    if header[1:] != expected:
        fail(f"unexpected columns in {data}: {header[:4]} ...")

    sweep = [[float(field) for field in line.split()] for line in lines[1:] if line.strip()]
    if len(sweep) != POINTS:
        fail(f"{data} has {len(sweep)} points, expected {POINTS}")

    rows = []
    width = WIDTH_UM * 1e-6
    count = len(OP_VARIABLES)
    for index, length in enumerate(LENGTHS_UM):
        for values in sweep:
            # pmos op values come back as magnitudes already, abs() only guards the sign
            point = dict(zip(OP_VARIABLES, values[1 + index * count:1 + (index + 1) * count]))
            current = abs(point["ids"])
            gm = point["gm"]
            gds = point["gds"]

            # psp103 [cgg] is the intrinsic part only, the overlap terms are added
            # so that ft matches the ac gate current and the model's own fug
            cgg = point["cgg"] + point["cgsol"] + point["cgdol"]
            rows.append((
                length,
                round(values[0], 6),
                current,
                gm,
                gm / current,
                current / width,
                gds,
                gm / gds,
                cgg,
                gm / (2 * math.pi * cgg),
                abs(point["vth"]),
                abs(point["vdss"]),
            ))
    return rows


def write(device, corner, rows):
    section, temperature = CORNERS[corner]
    sign = ", voltages and id as magnitudes" if device.endswith("pmos") else ""
    comment = (f"# generated by tables/sweep.py, regenerate with make tables. "
               f"{device} {section} {temperature} C, W {WIDTH_UM:g} um as {fingers()} fingers, "
               f"|VDS| {VDS} V{sign}. SI units except l_um (um) and id_w (A/m = uA/um), "
               f"cgg includes overlap, vdsat is the PSP vdss")
    text = [comment, ",".join(COLUMNS)]
    for row in rows:
        text.append(",".join(f"{value:.5g}" for value in row))
    path = TABLES / f"{device}_{corner}.csv"
    path.write_text("\n".join(text) + "\n")
    size = path.stat().st_size
    if size > SIZE_LIMIT:
        fail(f"{path} is {size} bytes, over the {SIZE_LIMIT} byte limit")
    return path


def main():
    corner_lib, osdi = kit_paths()
    ngspice = shutil.which(os.environ.get("NGSPICE", "ngspice"))
    if not ngspice:
        fail("ngspice not found on PATH (or set NGSPICE)")
    SCRATCH.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    jobs = [(device, corner) for device in DEVICES for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {job: pool.submit(simulate, *job, corner_lib, osdi, ngspice) for job in jobs}
        for (device, corner), future in futures.items():
            path = write(device, corner, future.result())
            print(f"wrote {path.relative_to(ROOT)}")
    print(f"{len(jobs)} tables in {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    main()
