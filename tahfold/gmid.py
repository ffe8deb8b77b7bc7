# ============================================================================
# gmid.py: gm/ID tables of nfet_01v8 and pfet_01v8
# ============================================================================
"""Sweep the kit's 1.8 V devices in ngspice and write gm/ID tables.

Run from the project root:

    python3 -m tahfold.gmid [--work build/work/gmid] [--out gmid] [--corner tt]

The nfet is swept at several source-body voltages because the folder pairs
sit 0.3 to 0.9 V above the body. The steering table gives the share of a
differential pair's tail current on one side at 160 mV differential input,
worked out from the single-device curve at a fixed source-body voltage.
"""

import argparse
import csv
import subprocess
import sys
from pathlib import Path

import numpy as np

from tahfold.spiceout import SpiceOutputError, read_wrdata

# ----------------------------------------------------------------------------
# Sweep plan
# ----------------------------------------------------------------------------
LIBRARY       = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
WIDTH_UM      = 10.0
LENGTHS_UM    = (0.15, 0.25, 0.5, 1.0)
TEMPERATURES  = (-20, 27, 85)
NFET_VSB      = (0.0, 0.3, 0.6, 0.9)
PFET_VSB      = (0.0,)
VDS           = 0.5
VGS_STOP      = 1.8
VGS_STEP      = 0.01
STEER_VID     = 0.160
GENERATOR     = "python3 -m tahfold.gmid"

DEVICES = {
    "nfet_01v8": NFET_VSB,
    "pfet_01v8": PFET_VSB,
}

COLUMNS = ["device", "temp", "l_um", "vsb", "vgs", "id_a", "gm_s", "gds_s",
           "gm_id", "id_wl", "gm_gds"]


class GmIdError(RuntimeError):
    """A table that is missing, empty or does not cover the request."""


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def instance_name(device, length, vsb):
    kind = device[0]
    return f"x{kind}_{int(round(length * 1000))}_{int(round(vsb * 1000))}"


def write_deck(work, corner="tt"):
    """Deck that sweeps every device at every temperature, one wrdata a temperature."""
    lines = [f"gm/ID sweep of nfet_01v8 and pfet_01v8, corner {corner}",
             f".lib {LIBRARY} {corner}",
             "vgs g 0 0",
             f"vdn dn 0 {VDS}",
             f"vdp dp 0 {-VDS}"]
    vectors = []
    for device, vsb_list in DEVICES.items():
        for length in LENGTHS_UM:
            for vsb in vsb_list:
                name = instance_name(device, length, vsb)
                area = WIDTH_UM * 0.29
                perimeter = 2 * (WIDTH_UM + 0.29)
                geometry = (f"w={WIDTH_UM} l={length} ad={area:.4f} as={area:.4f} "
                            f"pd={perimeter:.3f} ps={perimeter:.3f}")
                if device == "nfet_01v8":
                    body = f"b{name}"
                    lines.append(f"v{name} {body} 0 {-vsb}")
                    lines.append(f"{name} dn g 0 {body} sky130_fd_pr__{device} {geometry}")
                else:
                    lines.append(f"{name} dp gp 0 0 sky130_fd_pr__{device} {geometry}")
                model = f"@m.{name}.msky130_fd_pr__{device}"
                vectors += [f"{model}[id]", f"{model}[gm]", f"{model}[gds]"]
    lines.append("egp gp 0 g 0 -1")

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors)]
    for temp in TEMPERATURES:
        lines.append(f"option temp={temp}")
        lines.append(f"dc vgs 0 {VGS_STOP} {VGS_STEP}")
        lines.append(f"wrdata {work}/sweep_{temp}.txt " + " ".join(vectors))
    lines += [".endc", ".end"]

    deck = Path(work) / "gmid.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, vectors


def run_sweep(work, corner="tt"):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    deck, vectors = write_deck(work.resolve(), corner)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=work)
    (work / "gmid.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise GmIdError(f"ngspice failed ({result.returncode}); see {work / 'gmid.log'}")

    rows = []
    for temp in TEMPERATURES:
        table = read_wrdata(work / f"sweep_{temp}.txt", vectors)
        vgs = table["scale"]
        for device, vsb_list in DEVICES.items():
            for length in LENGTHS_UM:
                for vsb in vsb_list:
                    model = f"@m.{instance_name(device, length, vsb)}.msky130_fd_pr__{device}"
                    current = np.abs(table[f"{model}[id]".lower()])
                    gm = np.abs(table[f"{model}[gm]".lower()])
                    gds = np.abs(table[f"{model}[gds]".lower()])
                    for index in range(len(vgs)):
                        if current[index] < 1e-11:
                            continue
                        rows.append({
                            "device": device, "temp": temp, "l_um": length, "vsb": vsb,
                            "vgs": round(float(vgs[index]), 4),
                            "id_a": current[index], "gm_s": gm[index], "gds_s": gds[index],
                            "gm_id": gm[index] / current[index],
                            "id_wl": current[index] / (WIDTH_UM / length),
                            "gm_gds": gm[index] / gds[index] if gds[index] > 0 else float("inf"),
                        })
    return rows


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def write_table(path, rows, columns, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by: {command}\n")
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def read_table(path):
    """Rows of a generated table, numbers as floats."""
    path = Path(path)
    if not path.is_file():
        raise GmIdError(f"{path}: no such table")
    text = path.read_text().splitlines()
    if not text or not text[0].startswith("# generated by:"):
        raise GmIdError(f"{path}: first line does not name its generator")
    reader = csv.DictReader(text[1:])
    rows = []
    for number, row in enumerate(reader, start=3):
        parsed = {}
        for key, value in row.items():
            if key is None or value is None:
                raise GmIdError(f"{path}:{number}: wrong number of columns")
            if key == "device":
                parsed[key] = value
                continue
            try:
                parsed[key] = float(value)
            except ValueError:
                raise GmIdError(f"{path}:{number}: {key} is not a number: {value!r}") from None
        rows.append(parsed)
    if not rows:
        raise GmIdError(f"{path}: no rows")
    return rows


def select(rows, device, temp, l_um, vsb=0.0):
    """The vgs-ordered curve of one device, temperature, length and vsb."""
    chosen = [row for row in rows
              if row["device"] == device and row["temp"] == temp
              and abs(row["l_um"] - l_um) < 1e-9 and abs(row["vsb"] - vsb) < 1e-9]
    if len(chosen) < 3:
        raise GmIdError(f"no curve for {device} at {temp} C, L = {l_um} um, vsb = {vsb} V")
    chosen.sort(key=lambda row: row["vgs"])
    return {key: np.array([row[key] for row in chosen]) for key in chosen[0] if key != "device"}


# ----------------------------------------------------------------------------
# Lookups
# ----------------------------------------------------------------------------
def current_density(curve, gm_id):
    """ID/(W/L) at a gm/ID, on the falling branch of gm/ID against vgs."""
    peak = int(np.argmax(curve["gm_id"]))
    ratio = curve["gm_id"][peak:]
    density = curve["id_wl"][peak:]
    if not ratio[-1] <= gm_id <= ratio[0]:
        raise GmIdError(f"gm/ID of {gm_id} /V outside {ratio[-1]:.3g} to {ratio[0]:.3g}")
    order = np.argsort(ratio)
    return float(np.exp(np.interp(gm_id, ratio[order], np.log(density[order]))))


def width_for(curve, l_um, gm_id, current):
    """Width in um that gives gm_id at the drain current, at length l_um."""
    if current <= 0:
        raise GmIdError("drain current must be positive")
    return current / current_density(curve, gm_id) * l_um


def gm_id_at(curve, density):
    """gm/ID at a current density ID/(W/L)."""
    order = np.argsort(curve["id_wl"])
    log_density = np.log(curve["id_wl"][order])
    target = np.log(density)
    if not log_density[0] <= target <= log_density[-1]:
        raise GmIdError(f"current density {density:.3g} A outside the sweep")
    return float(np.interp(target, log_density, curve["gm_id"][order]))


def steering(curve, density, vid=STEER_VID):
    """Share of the tail on the higher-gate side of a pair at vid.

    Each device of the balanced pair carries density (ID/(W/L)); the common
    source moves until the two currents add up to the same tail again.
    """
    log_current = np.log(curve["id_wl"])
    vgs = curve["vgs"]
    if not np.all(np.diff(vgs) > 0):
        raise GmIdError("vgs is not increasing")

    # Below the sweep the curve is carried on as an exponential, because the
    # table drops currents under 10 pA.
    slope = (log_current[1] - log_current[0]) / (vgs[1] - vgs[0])

    def current(gate):
        if gate > vgs[-1]:
            raise GmIdError(f"vgs {gate:.3f} V above the sweep")
        if gate < vgs[0]:
            return float(np.exp(log_current[0] + slope * (gate - vgs[0])))
        return float(np.exp(np.interp(gate, vgs, log_current)))

    balanced = float(np.interp(np.log(density), log_current, vgs))
    tail = 2 * density
    low, high = -0.5 * abs(vid), 0.5 * abs(vid)
    for _ in range(80):
        shift = 0.5 * (low + high)
        total = current(balanced + 0.5 * vid - shift) + current(balanced - 0.5 * vid - shift)
        if total > tail:
            low = shift
        else:
            high = shift
    shift = 0.5 * (low + high)
    return current(balanced + 0.5 * vid - shift) / tail


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def steering_rows(rows):
    result = []
    for device, vsb_list in DEVICES.items():
        for temp in TEMPERATURES:
            for length in LENGTHS_UM:
                for vsb in vsb_list:
                    curve = select(rows, device, temp, length, vsb)
                    for gm_id in (10, 15, 20, 22, 24, 26):
                        try:
                            density = current_density(curve, gm_id)
                            share = steering(curve, density)
                        except GmIdError:
                            continue
                        result.append({"device": device, "temp": temp, "l_um": length,
                                       "vsb": vsb, "gm_id": float(gm_id), "id_wl": density,
                                       "share_160mv": share})
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", default="build/work/gmid")
    parser.add_argument("--out", default="gmid")
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args(argv)

    try:
        rows = run_sweep(options.work, options.corner)
    except (GmIdError, SpiceOutputError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1

    command = GENERATOR if options.corner == "tt" else f"{GENERATOR} --corner {options.corner}"
    suffix = "" if options.corner == "tt" else f"_{options.corner}"
    for device in DEVICES:
        write_table(Path(options.out) / f"{device}{suffix}.csv",
                    [row for row in rows if row["device"] == device], COLUMNS, command)
    write_table(Path(options.out) / f"steering{suffix}.csv", steering_rows(rows),
                ["device", "temp", "l_um", "vsb", "gm_id", "id_wl", "share_160mv"], command)
    return 0


if __name__ == "__main__":
    sys.exit(main())
