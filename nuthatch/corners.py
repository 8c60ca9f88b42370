"""Corner headers"""
import argparse
import os
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = f"{PDK_ROOT}/sky130A/libs.tech/combined"

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "res": "typical", "cap": "typical"},
    "ss": {"process": "ss", "vdd": 1.71, "temp": 125, "res": "high", "cap": "high"},
    "ff": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "low", "cap": "low"},
}


def header(process, vdd, temp, res="typical", cap="typical", mismatch=False, seed=1):
    """Model header for one corner, laid out as the sign-off benches get it."""
    short = {"typical": "nom", "high": "high", "low": "low"}
    lines = [
        f"* {process} {vdd:g} V {temp:g} C res {res} cap {cap}",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
        f".include {COMBINED}/continuous/parameters_res_{short[res]}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{short[cap]}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{name}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/res_{res}__cap_{cap}.spice",
        f".include {COMBINED}/rescap/res_{res}__cap_{cap}__lin.spice",
        f".option seed={seed}",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
    ]
    return "\n".join(lines) + "\n"


def named(corner, temp=None, vdd=None, mismatch=False, seed=1):
    """Header of a named corner, with its temperature or supply moved if given."""
    spec = dict(CORNERS[corner])
    if temp is not None:
        spec["temp"] = temp
    if vdd is not None:
        spec["vdd"] = vdd
    return header(**spec, mismatch=mismatch, seed=seed)


def main():
    parser = argparse.ArgumentParser(description="print a corner header")
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    sys.stdout.write(named(args.corner, args.temp, args.vdd, args.mismatch, args.seed))


if __name__ == "__main__":
    main()
