"""Checks once, outside the sign-off run, that the kit's poly resistors make thermal noise in .noise."""

import math
import re
import sys
import tempfile

import spice

BOLTZMANN = 1.380649e-23
RESISTORS = {"rppd": "w=0.5u l=230u", "rhigh": "w=0.5u l=20u"}


def deck(kind, size, corner):
    return f"""resistor noise: {kind} against 4kTR
{spice.header(corner)}
.options sparse
xr out 0 0 {kind} {size}
iin 0 out dc 1u ac 1
.op
.control
op
print v(out)
noise v(out) iin dec 1 1e6 1e6
print onoise_spectrum
.endc
.end
"""


def main():
    corner = spice.corners()["tt"]
    kelvin = corner["temp"] + 273.15
    failed = False
    for kind, size in RESISTORS.items():
        with tempfile.TemporaryDirectory() as folder:
            log = spice.run(deck(kind, size, corner), folder, name=kind, minutes=2)
        voltage = re.search(r"^v\(out\)\s*=\s*(\S+)", log, re.M)
        noise = re.search(r"^onoise_spectrum\s*=\s*(\S+)", log, re.M)
        if not voltage or not noise:
            print(f"{kind}: the log lacks the operating point or the noise", file=sys.stderr)
            failed = True
            continue
        resistance = float(voltage.group(1)) / 1e-6
        expected = math.sqrt(4 * BOLTZMANN * kelvin * resistance)
        found = float(noise.group(1))
        print(f"{kind} {size}: R = {resistance:.4g} ohm, noise {found:.4g} V/rtHz against 4kTR {expected:.4g} V/rtHz"
              f" (ratio {found / expected:.3f})")
        failed |= not 0.9 < found / expected < 1.1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
