# Device tables

The secleap devices are sized from gm/ID tables of the SG13G2 low-voltage transistors (`sg13_lv_nmos` and `sg13_lv_pmos`). The tables are swept in ngspice on the IHP PSP 103 models and are kept in this folder next to the script that writes them.

## Sweep conditions

Every table holds one device at one corner. The model section is loaded from `cornerMOSlv.lib` in the PDK.

| Table corner | Model section | Temperature |
|--------------|---------------|-------------|
| `tt`         | `mos_tt`      | 27 C        |
| `ss_cold`    | `mos_ss`      | -40 C       |
| `ff_hot`     | `mos_ff`      | 85 C        |

The device is 10 um wide and drawn as 2 fingers of 5 um. Lengths of 0.13, 0.25, 0.5, 1.0 and 2.0 um are swept. Source and bulk are tied to the rail (ground for NMOS, 1.2 V for PMOS) and the drain is held 0.6 V from it. |VGS| is stepped from 0.1 V to 1.2 V in 10 mV steps, which gives 111 rows per length.

## Columns

The first line of each file is a comment with the conditions, and the second is the header. Values carry 5 significant digits. PMOS voltages and currents are stored as magnitudes, so the same column names serve both devices.

| Column   | Unit | Content |
|----------|------|---------|
| `l_um`   | um   | drawn length |
| `vgs`    | V    | gate-source voltage |
| `id`     | A    | drain current (`ids`) |
| `gm`     | S    | transconductance |
| `gm_id`  | 1/V  | gm/ID |
| `id_w`   | A/m  | current density, numerically equal to uA/um |
| `gds`    | S    | output conductance |
| `gm_gds` |      | intrinsic gain |
| `cgg`    | F    | total gate capacitance including overlap |
| `ft`     | Hz   | gm / (2 pi cgg) |
| `vth`    | V    | threshold voltage reported by the model |
| `vdsat`  | V    | saturation voltage reported by the model (`vdss`) |

The PSP `cgg` output covers the intrinsic charge only. The overlap terms `cgsol` and `cgdol` are added to it, because at short lengths they are larger than the intrinsic part. The sum matches the AC gate current of the device and the model's own unity-gain frequency `fug`. The model threshold depends on VDS and VSB only, so `vth` is flat along a sweep.

## Regenerating

The tables are rebuilt with `make tables`, which runs `python3 tables/sweep.py` from the repository root. The script needs Python 3 (standard library only), ngspice with OSDI support on the path (or named by `NGSPICE`), and `PDK_ROOT` pointing at the folder that contains `ihp-sg13g2`. Decks, logs and raw data are written to `build/tables/`, one folder per table. Each folder holds its own `.spiceinit` that loads the PDK OSDI models and sets `num_threads=1`. At most 3 ngspice runs are started at once, and the whole sweep takes under a second.

## Reading operating-point values in a testbench

The PSP device sits inside the PDK subcircuit as an `N` instance, so its values are reached through the instance path. For an instance `xm1` of `sg13_lv_nmos` the syntax is as follows.

```
.control
save @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[ids]
dc vgate 0.2 1.2 0.01
wrdata out.dat @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[ids]
.endc
```

After an `op`, `print @n.xm1.nsg13_lv_pmos[vdss]` or `show n.xm1.nsg13_lv_pmos : ids gm gds vth vdss cgg cgsol cgdol` works as well. The names used here are `ids`, `gm`, `gds`, `vth`, `vdss`, `cgg`, `cgsol`, `cgdol` and `fug`, and `show n.xm1.nsg13_lv_nmos` lists the rest. PMOS values come back positive. A nested instance adds its path in the same way (`@n.x1.xm1.nsg13_lv_nmos[gm]`).

## Lookup from Python

`lookup.py` interpolates one column against another at a single length.

```
>>> import sys; sys.path.insert(0, "tables")
>>> from lookup import lookup
>>> lookup("sg13_lv_pmos", "tt", 0.5, "vgs", "gm_id", 20)
0.397...
```

The length must be one of the swept values. A value outside the table, an unknown column or a missing table raises `ValueError`. Near the weak-inversion peak gm/ID is not monotonic, and the crossing nearest strong inversion is returned.

The tests in `tests/test_tables.py` check a known point of the committed tables and the error cases.
