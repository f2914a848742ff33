"""Estimated area of the whole channel from the drawn core and the other blocks' schematics.

``python3 -m fagre.area CORE_AREA_UM2``: each block's devices are summed as footprints, and
the blocks that are not drawn are scaled by the drawn core's own ratio of area to footprint.
"""

import re
import sys

BLOCKS = ("csa", "bias", "follower", "saturation_detector", "reset_sink")
DRAWN = "csa"
DEVICE = re.compile(r"^x\S+\s.*\b(sky130_fd_pr__\w+)\s+(.*)$", re.IGNORECASE)
VALUE = re.compile(r"(\w+)=([0-9.]+)")


def footprint(model, sizes):
    """Device area with its diffusion ends, contacts and the kit's enclosures, in um2."""
    width, length = sizes.get("w", 0.0), sizes.get("l", 0.0)
    if "fet" in model:
        fingers = sizes.get("nf", 1.0)
        return (width / fingers + 1.0) * fingers * (length + 1.0)
    if "cap_mim" in model:
        return (width + 1.5) * (length + 1.5)
    if "res_" in model:
        return (width + 1.0) * (length + 2.5)
    raise ValueError(f"no footprint for {model}")


def block_footprint(path):
    total = 0.0
    with open(path) as handle:
        for line in handle:
            match = DEVICE.match(line.split(" $ ")[0].strip())
            if match:
                sizes = {key: float(value) for key, value in VALUE.findall(match.group(2))}
                total += footprint(match.group(1), sizes)
    if total == 0:
        raise ValueError(f"{path} holds no device")
    return total


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[2].strip("`"), file=sys.stderr)
        return 2
    core = float(argv[0])
    footprints = {block: block_footprint(f"spice/{block}.spice") for block in BLOCKS}
    ratio = core / footprints[DRAWN]
    total = core
    print(f"{DRAWN} = {core:.0f} um2 (drawn, {ratio:.2f} times its device footprint)")
    for block in BLOCKS:
        if block != DRAWN:
            estimate = ratio * footprints[block]
            total += estimate
            print(f"{block} = {estimate:.0f} um2 (estimated)")
    print(f"channel = {total:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
