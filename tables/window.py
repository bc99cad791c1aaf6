"""Common-mode window of the unit from the swept tables, at the unit's own current densities."""
from lookup import lookup

SUPPLY = {"tt": 1.2, "ss_cold": 1.14, "ff_hot": 1.26}
SWING = 0.044
SINK_MARGIN = 0.05

# device, length, current density in A/m (uA/um), as sized in cells/ota.spice
SINK = ("sg13_lv_nmos", 2.0, 70 / 35)
CASCODE = ("sg13_lv_nmos", 0.5, 30 / 60)
TAIL = ("sg13_lv_pmos", 2.0, 60 / 180)
PAIR = ("sg13_lv_pmos", 0.5, 60 / 120)


def at_density(device, length, density, column, corner):
    return lookup(device, corner, length, column, "id_w", density)


def main():
    print("corner   sink_vdsat  cascode_vdsat  tail_vdsat  pair_vsg  low_bound  high_bound  window_mv")
    for corner, vdd in SUPPLY.items():
        sink = at_density(*SINK, "vdsat", corner)
        cascode = at_density(*CASCODE, "vdsat", corner)
        tail = at_density(*TAIL, "vdsat", corner)
        vsg = at_density(*PAIR, "vgs", corner)
        low = sink + SINK_MARGIN + cascode + SWING
        high = vdd - tail - vsg - SWING
        print(f"{corner:8s} {sink:10.3f} {cascode:14.3f} {tail:11.3f} {vsg:9.3f} {low:10.3f} {high:11.3f} "
              f"{1e3 * (high - low):10.0f}")


if __name__ == "__main__":
    main()
