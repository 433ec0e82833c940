#!/usr/bin/env python3
import argparse
import math
import re
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sizing.kit import run_deck  # noqa: E402

BOLTZMANN = 1.380649e-23
VGS_STEP = 0.01
NOISE_FREQUENCY = 1e9
RUN_TIMEOUT_S = 600
MAX_JOBS = 2


@dataclass(frozen=True)
class Condition:
    name: str
    section: str
    temp: float
    vgs_max: float
    vds: tuple


# CONDITIONS
# One table for each process and temperature. The supply and the passives are
# the sizing script's, so a corner at another supply reads the same table.
CONDITIONS = {c.name: c for c in (
    Condition("tt", "mos_tt", 27, 1.2, (0.2, 0.3, 0.4, 0.6)),
    Condition("ss_cold", "mos_ss", -40, 1.2, (0.2, 0.3, 0.4, 0.6)),
    Condition("ss_hot", "mos_ss", 105, 1.2, (0.2, 0.3, 0.4, 0.6)),
    Condition("ff_cold", "mos_ff", -40, 1.2, (0.2, 0.3, 0.4, 0.6)),
    Condition("ff_hot", "mos_ff", 105, 1.2, (0.2, 0.3, 0.4, 0.6)),
)}

# DEVICES
# pMOS fingers stop at 10 um because the kit's pMOS loses current per um in
# wider fingers.
DEVICES = {
    "sg13_lv_nmos": {"sign": 1, "fingers": (2.0, 5.0, 10.0)},
    "sg13_lv_pmos": {"sign": -1, "fingers": (2.0, 5.0, 10.0)},
}
LENGTHS = (0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0)

# PSP operating point outputs read per instance
PSP_OUTPUTS = ("ids", "gm", "gds", "gmb", "cgg", "cgsol", "cgdol", "cdd", "cjd",
               "vdss", "vth", "sid")

# Noise calibration points (widest finger, middle drain voltage). PSP's sid is
# the white density at the operating point, so a 1 GHz .noise run at these
# points is written beside each table. Devices whose fT falls below 1 GHz
# (long pMOS) show several times sid there.
NOISE_VGS = (0.5, 0.7)

COLUMNS = ("l_um", "w_um", "vds", "vgs", "id", "gm", "gds", "gmb", "cgg", "cdd",
           "vdsat", "vth", "sid", "gm_id", "ft", "gm_ro", "id_w", "gamma")
NOISE_COLUMNS = ("l_um", "w_um", "vds", "vgs", "sid", "sid_1ghz", "ratio")


def device_path(index, device):
    return f"@n.x{index}.n{device}"


def build_deck(device, condition, lengths, fingers):
    sign = DEVICES[device]["sign"]
    sizes = [(l, w) for l in lengths for w in fingers]

    lines = [f"* gm/ID sweep {device} {condition.name}",
             f".lib cornerMOSlv.lib {condition.section}",
             f".temp {condition.temp}",
             "",
             "* BIAS",
             # pMOS source and bulk stay at ground with gate and drain taken negative
             f"vd d 0 {sign * condition.vds[0]}",
             "vg g 0 0 ac 1",
             "",
             "* DEVICES"]
    for index, (l, w) in enumerate(sizes):
        lines += [f"x{index} d{index} g 0 0 {device} w={w}u l={l}u ng=1",
                  f"vsense{index} d d{index} 0",
                  f"hsense{index} n{index} 0 vsense{index} 1"]

    lines += ["", ".control"]
    for index in range(len(sizes)):
        names = " ".join(f"{device_path(index, device)}[{name}]" for name in PSP_OUTPUTS)
        lines.append(f"save {names}")

    # DC sweeps
    vgs_stop = sign * condition.vgs_max
    for k, vds in enumerate(condition.vds):
        lines += [f"alter vd dc={sign * vds}",
                  f"dc vg 0 {vgs_stop} {sign * VGS_STEP}",
                  f"write sweep{k}.raw"]

    # Noise calibration
    noise_vds = condition.vds[len(condition.vds) // 2]
    widest = max(fingers)
    # The save list would also filter the noise vectors away
    lines += ["delete all", f"alter vd dc={sign * noise_vds}"]
    for vgs in NOISE_VGS:
        lines.append(f"alter vg dc={sign * vgs}")
        for index, (l, w) in enumerate(sizes):
            if w != widest:
                continue
            lines += [f"noise v(n{index}) vg lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}",
                      "let sidn = onoise_spectrum^2",
                      f"echo NOISE {index} {noise_vds} {vgs} $&sidn",
                      "destroy"]

    lines += [".endc", ".end", ""]
    return "\n".join(lines), sizes


def read_raw(path):
    blob = Path(path).read_bytes()
    marker = b"Binary:\n"
    split = blob.find(marker)
    if split < 0:
        raise RuntimeError(f"{path}: not a binary ngspice raw file")

    header = blob[:split].decode(errors="replace").splitlines()
    count = points = None
    names = []
    in_variables = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.startswith("\t"):
            names.append(line.split("\t")[2])
    if count is None or points is None or len(names) != count:
        raise RuntimeError(f"{path}: garbled raw file header")

    data = np.frombuffer(blob[split + len(marker):], dtype="<f8")
    if data.size != count * points:
        raise RuntimeError(f"{path}: expected {count * points} values, found {data.size}")
    data = data.reshape(points, count)
    return {name: data[:, column] for column, name in enumerate(names)}


OUTPUT_NAME = re.compile(r"@n\.x(\d+)\.n\w+\[(\w+)\]")


def split_outputs(vectors, count):
    outputs = [dict() for _ in range(count)]
    scale = None
    for name, values in vectors.items():
        match = OUTPUT_NAME.search(name)
        if match:
            outputs[int(match.group(1))][match.group(2)] = values
        elif "sweep" in name:
            scale = values
    if scale is None:
        raise RuntimeError("raw file has no sweep scale")
    for index, found in enumerate(outputs):
        missing = set(PSP_OUTPUTS) - set(found)
        if missing:
            raise RuntimeError(f"instance x{index} lacks {sorted(missing)}")
    return scale, outputs


def derive(values, l, w, vds, vgs, temp):
    # cgg and cdd from PSP are intrinsic only. The gate side gets the source
    # and drain overlaps (cgsol, cgdol), the drain side the drain junction
    # (cjd) and overlap (cgdol), which matches an AC probe of either terminal.
    cgg = values["cgg"] + values["cgsol"] + values["cgdol"]
    cdd = values["cdd"] + values["cjd"] + values["cgdol"]
    drain = np.abs(values["ids"])
    gm = values["gm"]
    gds = values["gds"]
    kelvin = temp + 273.15

    return {
        "l_um": np.full_like(vgs, l), "w_um": np.full_like(vgs, w),
        "vds": np.full_like(vgs, vds), "vgs": vgs,
        "id": drain, "gm": gm, "gds": gds, "gmb": values["gmb"],
        "cgg": cgg, "cdd": cdd, "vdsat": values["vdss"], "vth": values["vth"],
        "sid": values["sid"],
        "gm_id": gm / drain,
        "ft": gm / (2 * math.pi * cgg),
        "gm_ro": gm / gds,
        "id_w": drain / w,  # A per um of finger width
        "gamma": values["sid"] / (4 * BOLTZMANN * kelvin * gm),
    }


def write_csv(path, columns, rows):
    table = np.column_stack([rows[name] for name in columns])
    np.savetxt(path, table, delimiter=",", header=",".join(columns), comments="", fmt="%.7g")


def sweep_one(device, condition, lengths, out, work):
    sign = DEVICES[device]["sign"]
    fingers = DEVICES[device]["fingers"]
    folder = Path(work) / f"{device}_{condition.name}"
    deck, sizes = build_deck(device, condition, lengths, fingers)

    start = time.monotonic()
    stdout = run_deck(deck, folder, timeout_s=RUN_TIMEOUT_S)
    elapsed = time.monotonic() - start

    # Curves
    blocks = []
    for k, vds in enumerate(condition.vds):
        scale, outputs = split_outputs(read_raw(folder / f"sweep{k}.raw"), len(sizes))
        vgs = np.round(sign * scale, 6) + 0.0
        for (l, w), values in zip(sizes, outputs):
            blocks.append(derive(values, l, w, vds, vgs, condition.temp))
    rows = {name: np.concatenate([block[name] for block in blocks]) for name in COLUMNS}
    write_csv(Path(out) / f"{device}_{condition.name}.csv", COLUMNS, rows)

    # Noise calibration against the tabulated sid
    noise = {name: [] for name in NOISE_COLUMNS}
    for line in stdout.splitlines():
        fields = line.split()
        if len(fields) != 5 or fields[0] != "NOISE":
            continue
        index, vds, vgs, sid_hf = int(fields[1]), float(fields[2]), float(fields[3]), float(fields[4])
        l, w = sizes[index]
        pick = ((rows["l_um"] == l) & (rows["w_um"] == w) & (rows["vds"] == vds)
                & (np.abs(rows["vgs"] - vgs) < 1e-6))
        if pick.sum() != 1:
            raise RuntimeError(f"no table point for noise run L={l} W={w} VDS={vds} VGS={vgs}")
        sid = float(rows["sid"][pick][0])
        for name, value in zip(NOISE_COLUMNS, (l, w, vds, vgs, sid, sid_hf, sid_hf / sid)):
            noise[name].append(value)

    expected = len(NOISE_VGS) * len(lengths)
    if len(noise["ratio"]) != expected:
        raise RuntimeError(f"{device} {condition.name}: {len(noise['ratio'])} noise points "
                           f"parsed, {expected} expected")
    noise = {name: np.array(values) for name, values in noise.items()}
    write_csv(Path(out) / f"{device}_{condition.name}_noise.csv", NOISE_COLUMNS, noise)

    return device, condition.name, elapsed, noise["ratio"].min(), noise["ratio"].max()


def parse_args(argv):
    parser = argparse.ArgumentParser(description="Sweep the kit's low-voltage MOS devices "
                                                 "into gm/ID tables.")
    parser.add_argument("--out", default="build/gmid", help="table folder")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    parser.add_argument("--only", action="append", choices=sorted(CONDITIONS),
                        help="condition to sweep (repeatable, default all)")
    parser.add_argument("--device", action="append", choices=sorted(DEVICES),
                        help="device to sweep (repeatable, default both)")
    parser.add_argument("--lengths", type=float, nargs="+", default=list(LENGTHS),
                        help="gate lengths in um")
    parser.add_argument("--work", help="folder for ngspice runs (default a temporary one)")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    conditions = [CONDITIONS[name] for name in (args.only or CONDITIONS)]
    devices = args.device or list(DEVICES)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    with tempfile.TemporaryDirectory(prefix="gmid_") as scratch:
        work = Path(args.work) if args.work else Path(scratch)
        jobs = [(device, condition) for condition in conditions for device in devices]
        start = time.monotonic()
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(sweep_one, device, condition, sorted(args.lengths), out, work)
                       for device, condition in jobs]
            for future in futures:
                device, name, elapsed, low, high = future.result()
                print(f"{device:14s} {name:8s} {elapsed:6.1f} s  "
                      f"sid(1 GHz)/sid(op) {low:.3f} to {high:.3f}")
        print(f"{len(jobs)} tables in {time.monotonic() - start:.1f} s with {args.jobs} jobs -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
