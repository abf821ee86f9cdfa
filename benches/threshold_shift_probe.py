"""Delay of hd nand3_1 (A rising, 53 ps input, 5 fF) with every nfet's delvto shifted.

Prints the delay at +0, +10 and +100 mV and the change. It shows how far a
threshold shift near the characterisation step moves a short delay.
"""

import sys
from pathlib import Path

from hisens import build, kit, measure, netlist, spice

SHIFTS_V = (0.0, 0.010, 0.100)


def main():
    corner = kit.corner("hd", "tt")
    cell = netlist.read_cell("hd", "nand3_1")
    thresholds, driver = build.timing_conventions("hd", corner)
    wave = measure.ramp(0.0531329, corner.vdd, thresholds, "rise", 0.02, driver)
    source = " ".join(f"{t * 1e-9:.6e} {v}" for t, v in wave)
    delays = {}
    for shift in SHIFTS_V:
        lines = [f"* hd nand3_1 with nfet delvto shifted by {shift} V", spice.header(corner),
                 cell.subckt(), f"vpwr vpwr 0 {corner.vdd}", f"vin a 0 pwl({source})",
                 f"xdut a vpwr vpwr 0 0 vpwr vpwr y {cell.name}", "cl y 0 5e-15", ".control"]
        # the kit's nfets read delvto 0 at tt, so the shift is the whole value
        for device in cell.devices:
            if device.polarity == "n":
                lines.append(f"alter @m.xdut.{device.name.lower()}.m{device.model}[delvto] = {shift}")
        lines += ["tran 0.05p 0.4n", "wrdata out.dat v(a) v(y)", "quit", ".endc", ".end"]
        run = kit.ROOT / "build" / "run" / "threshold_shift_probe" / f"{int(shift * 1000)}mV"
        log = spice.run("\n".join(lines) + "\n", run, "probe")
        spice.check_temperature(log, corner)
        times, columns = spice.read_wrdata(run / "out.dat", 2)
        delay = measure.delay(times * 1e9, columns[:, 0], columns[:, 1], corner.vdd, thresholds,
                              "rise", "fall")
        if delay is None:
            print(f"no crossing at {shift} V", file=sys.stderr)
            return 1
        delays[shift] = delay * 1e3
        print(f"delvto +{shift * 1000:.0f} mV: delay {delays[shift]:.2f} ps")
    for shift in SHIFTS_V[1:]:
        change = delays[shift] - delays[0.0]
        print(f"+{shift * 1000:.0f} mV moves the delay by {change:+.2f} ps "
              f"({100 * change / delays[0.0]:+.1f}%)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
