"""Output noise by device group"""

import os
import re
import sys
from pathlib import Path

IP = "xbench.xdut.xip."

# device groups by instance path below the IP, first match wins
GROUPS = [
    ("m1", "M1 units", ("xcore.xm1_",)),
    ("m2", "M2 units", ("xcore.xm2_",)),
    ("m3", "M3", ("xcore.xm3.",)),
    ("m4", "M4", ("xcore.xm4.",)),
    ("m3c", "M3C", ("xcore.xm3c.",)),
    ("m4c", "M4C", ("xcore.xm4c.",)),
    ("r0", "R0 segments", ("xcore.xr0_",)),
    ("cascode_bias", "cascode bias (XMCB, XMPB)", ("xcore.xmcb_", "xcore.xmpb.")),
    ("copies", "mirror copies (XMP, XMPC, XMB, XMBC)", ("xcore.xmp.", "xcore.xmpc.", "xcore.xmb.", "xcore.xmbc.")),
    ("core_other", "start-up, enable, dummies", ("xcore.",)),
    ("ladder", "trim ladder and taps", ("xtrim.",)),
    ("decoder", "trim decoder", ("xdecoder.",)),
    ("buffer", "buffer", ("xbuffer.",)),
    ("bias_outputs", "bias outputs", ("xbias.",)),
    ("bench", "bench loads and drivers", ()),
]

# kinds of noise source, by the name each model gives its generators
FLICKER = re.compile(r"(flicker|1/f|1overf)")
THERMAL = re.compile(r"(idid|thermal|^r(gate|bulk|drain|source|jund|juns|well)$)")


def group_of(device):
    path = device.split(".", 1)[1]
    if path.startswith(IP):
        path = path[len(IP):]
        for key, _, prefixes in GROUPS:
            if path.startswith(prefixes):
                return key
    return "bench"


def kind_of(source):
    if FLICKER.search(source):
        return "flicker"
    if THERMAL.search(source):
        return "thermal"
    return "shot"


def read_sources(path):
    """Integrated output noise of every generator in V rms, by device, and the total."""
    values = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.strip().partition(" = ")
        if equals and name.startswith("onoise_total"):
            values[name] = float(value)
    total = values.pop("onoise_total", None)
    if total is None or not values:
        raise ValueError(f"no noise sources in {path}")

    # Every device lists its own sum, then each generator as DEVICE_GENERATOR. The sums of
    # the kit's OSDI devices are not the sums of their generators, so only generators are kept.
    names = {name[len("onoise_total_"):]: value for name, value in values.items()}
    sources = []
    for name, value in names.items():
        cuts = [index for index, char in enumerate(name) if char == "_" and name[:index] in names]
        if cuts:
            sources.append((name[:cuts[-1]], name[cuts[-1] + 1:], value))
    return total, sources


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    total, sources = read_sources(folder / "noise_sources.txt")
    print(f"{len(sources)} noise sources, {total * 1e6:.3f} uV rms in all")

    # add the power of every generator into its group and kind
    power = {key: {"flicker": 0.0, "thermal": 0.0, "shot": 0.0} for key, _, _ in GROUPS}
    for device, source, value in sources:
        power[group_of(device)][kind_of(source)] += value * value

    # check that the generators add up to the total, so that none was missed
    summed = sum(sum(kinds.values()) for kinds in power.values())
    if abs(summed - total * total) > 1e-3 * total * total:
        raise ValueError(f"sources add up to {summed ** 0.5 * 1e6:.3f} uV rms, not {total * 1e6:.3f}")

    # refuse a run in which the core's devices were not found by name
    for key in ("m1", "m2", "m3", "m4", "m3c", "m4c", "r0"):
        if sum(power[key].values()) == 0.0:
            raise ValueError(f"no noise source found for {key}; run with --schematic")

    for key, label, _ in GROUPS:
        kinds = power[key]
        group = sum(kinds.values())
        share = 100 * group / (total * total)
        print(f"{label}: {group ** 0.5 * 1e6:.2f} uV rms, {share:.2f}% of the output noise power")
        print(f"{key}_uvrms = {group ** 0.5 * 1e6:.4g}")
        print(f"{key}_pct = {share:.4g}")
        if group > 0:
            print(f"{key}_flicker_pct = {100 * kinds['flicker'] / group:.4g}")
            print(f"{key}_thermal_pct = {100 * kinds['thermal'] / group:.4g}")
            print(f"{key}_shot_pct = {100 * kinds['shot'] / group:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
