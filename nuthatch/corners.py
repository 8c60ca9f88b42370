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

# Crossed corners, run once outside CI before the corners count as closed. The passives
# cases keep the supply and temperature of their transistors' locked corner.
CROSSED = {
    "ss_cold": {"process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
    "ff_hot_low_supply": {"process": "ff", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    "ss_low_rescap": {"process": "ss", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    "ff_high_rescap": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
}

LEVELS = ("typical", "high", "low")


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


def spec(text):
    """Corner of a run written as CORNER, CORNER@TEMP, a crossed name, or any of
    these followed by :vdd=V, :temp=C, :res=LEVEL or :cap=LEVEL overrides."""
    base, *overrides = text.split(":")
    name, at, temp = base.partition("@")
    if name in CORNERS:
        result = dict(CORNERS[name])
    elif name in CROSSED and not at:
        result = dict(CROSSED[name])
    else:
        raise ValueError(f"unknown corner {name!r} in {text!r}")
    if at:
        result["temp"] = float(temp)
    for item in overrides:
        key, equals, value = item.partition("=")
        if not equals or key not in ("vdd", "temp", "res", "cap"):
            raise ValueError(f"bad override {item!r} in {text!r}")
        if key in ("res", "cap"):
            if value not in LEVELS:
                raise ValueError(f"{key} must be one of {', '.join(LEVELS)} in {text!r}")
            result[key] = value
        else:
            result[key] = float(value)
    if not 1.5 <= result["vdd"] <= 2.0 or not -55 <= result["temp"] <= 150:
        raise ValueError(f"supply or temperature out of range in {text!r}")
    return result


def label(run):
    """Short description of a run's corner, with res and cap where they differ from the
    locked corner of the same transistors."""
    text = f"{run['process']} {run['vdd']:g} V {run['temp']:g} C"
    locked = CORNERS[run["process"]]
    if (run["res"], run["cap"]) != (locked["res"], locked["cap"]):
        text += f" res {run['res']} cap {run['cap']}"
    return text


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
