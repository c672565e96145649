"""Load-current skew of a row of SCPA6 against the switch slice's sizes (deck row_timestep.sp).

Each variant is a schematic-level slice (fingers merged with m, as the extracted netlists are),
with a fixed wire load on each inner node. A run prints the A-B skew of the bottom plates, the
fundamental, the duty of both halves, the LO charge per slice, the supply current, and the row's
efficiency without and with the power the LO sources deliver, at every corner asked for."""

import argparse
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import row_timestep as row  # noqa: E402

KIT_INIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / row.KIT / "libs.tech" / "ngspice" / ".spiceinit"
N_FINGER, P_FINGER = 2.5, 6.0
LOAD_OHM = 4 * 126 / 16
SLICES_PER_LO = 8

# NAND2 (NMOS and PMOS per device) and the inverters from the NAND to the bottom plate, um
VARIANTS = {
    "first": ((5, 6), [(5, 12)]),
    "both_3": ((15, 18), [(15, 36)]),
    "both_3.5": ((17.5, 21), [(17.5, 42)]),
    "taper_3": ((5, 6), [(5, 12), (10, 24), (15, 36)]),
    "taper_3.5": ((5, 6), [(5, 12), (10, 24), (17.5, 42)]),
    "taper_4": ((5, 6), [(5, 12), (10, 24), (20, 48)]),
}


class Failure(Exception):
    pass


def device(name, drain, gate, source, bulk, kind, width, fingers):
    return f"X{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={width / fingers:.4f}u l=0.13u m={fingers}\n"


def even_fingers(width, finger):
    return max(2, 2 * round(width / finger / 2))


def slice_netlist(nand, inverters):
    """A switch_slice subcircuit: the NAND2 of LO and EN, then the inverters to OUT."""
    n_width, p_width = nand
    text = ".subckt switch_slice LO EN OUT VDD VSS\n"
    text += device("MP_LO", "drive", "LO", "VDD", "VDD", "pmos", p_width, 2)
    text += device("MP_EN", "drive", "EN", "VDD", "VDD", "pmos", p_width, 2)
    text += device("MN_LO", "drive", "LO", "mid", "VSS", "nmos", n_width, 2)
    text += device("MN_EN", "mid", "EN", "VSS", "VSS", "nmos", n_width, 2)
    node = "drive"
    for index, (n, p) in enumerate(inverters):
        out = "OUT" if index == len(inverters) - 1 else f"stage{index}"
        text += device(f"MP{index}", out, node, "VDD", "VDD", "pmos", p, even_fingers(p, P_FINGER))
        text += device(f"MN{index}", out, node, "VSS", "VSS", "nmos", n, even_fingers(n, N_FINGER))

        # wire: 1.5 fF and 0.1 fF per um of the stage's devices
        text += f"Cw{index} {out} VSS {1.5 + 0.1 * (n + p):.3f}f\n"
        node = out
    return text + "Cdrive drive VSS 3f\n.ends\n"


def deck(folder, corner):
    """The row deck at the corner, also writing the LO sources' currents."""
    path = row.corner_deck(folder, corner)
    text = path.read_text()
    old = "wrdata row.data v(load) v(out0) v(out8) i(vdd)"
    if text.count(old) != 1 or text.count("save v(load)") != 1:
        raise Failure(f"{row.DECK} no longer writes {old}")
    text = text.replace("save v(load)", "save i(vlo_a) i(vlo_b) v(load)")
    text = text.replace(old, old + "\nwrdata lo.data i(vlo_a) i(vlo_b)")
    path.write_text(text)
    return path


def lo_charge(folder):
    """Charge per cycle and slice that the LO sources deliver, from lo.data, fC."""
    path = folder / "lo.data"
    if not path.is_file():
        raise Failure(f"{path} is missing")
    try:
        table = np.loadtxt(path, skiprows=1)
    except ValueError:
        raise Failure(f"{path} is not all numbers") from None
    if table.ndim != 2 or table.shape[1] != 3:
        raise Failure(f"{path} does not hold time and two currents")
    time = table[:, 0]
    charges = []
    for column in (1, 2):
        clipped_time, current = row.clip(time, -table[:, column])
        charges.append(np.trapezoid(np.clip(current, 0, None), clipped_time))
    cycles = (row.STOP - row.START) * 2.4e9
    return 1e15 * float(np.mean(charges)) / cycles / SLICES_PER_LO


def simulate(name, corner, work):
    folder = (work / f"{name}_{corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT_INIT, folder / ".spiceinit")
    nand, inverters = VARIANTS[name]
    (folder / "switch_slice.spice").write_text(slice_netlist(nand, inverters))
    vdd = row.CORNERS[corner][3]
    data = row.simulate(folder, row.CHOSEN, 1, deck(folder, corner))
    (folder / "row.out").write_bytes(data)

    time, columns = row.read(folder / "row.out")
    load, out_a, out_b, supply = columns.T
    saved, row.VDD = row.VDD, vdd
    try:
        rises_a, falls_a = row.pulses(time, out_a)
        rises_b, falls_b = row.pulses(time, out_b)
    except row.StudyError as error:
        raise Failure(f"{name} at {corner}: {error}") from None
    finally:
        row.VDD = saved
    period = 1 / 2.4e9
    fundamental = row.harmonic(time, load, 1)
    clipped_time, clipped_supply = row.clip(time, supply)
    supply_ma = -np.trapezoid(clipped_supply, clipped_time) / (row.STOP - row.START) * 1e3
    charge = lo_charge(folder)
    lo_ma = 1e-15 * charge * 16 * 2.4e9 * 1e3
    output = fundamental ** 2 / (2 * LOAD_OHM)
    return {
        "skew_deg": float(np.mean(rises_b + falls_b - rises_a - falls_a) / 2 / period * 360 - 60),
        "fundamental_mv": 1e3 * fundamental,
        "duty_a_pct": float(np.mean(falls_a - rises_a)) / period * 100,
        "duty_b_pct": float(np.mean(falls_b - rises_b)) / period * 100,
        "lo_charge_fc": charge,
        "supply_ma": supply_ma,
        "drain_efficiency_pct": 100 * output / (vdd * supply_ma * 1e-3),
        "efficiency_with_lo_pct": 100 * output / (vdd * (supply_ma + lo_ma) * 1e-3),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="scratch folder for the runs")
    parser.add_argument("--corner", default="tt,ss_hot,ff_cold", help="corners, comma-separated")
    parser.add_argument("--variant", default=",".join(VARIANTS), help="variants, comma-separated")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time, one thread each")
    arguments = parser.parse_args()
    corners = arguments.corner.split(",")
    names = arguments.variant.split(",")
    for name in names:
        if name not in VARIANTS:
            raise Failure(f"no variant {name}")
    for corner in corners:
        if corner not in row.CORNERS:
            raise Failure(f"no corner {corner}")
    jobs = [(name, corner) for name in names for corner in corners]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda job: simulate(*job, arguments.folder), jobs))
    for (name, corner), found in zip(jobs, results):
        print(f"{name} {corner}: " + " ".join(f"{key} = {value:.2f}" for key, value in found.items()))


if __name__ == "__main__":
    try:
        main()
    except (Failure, row.StudyError) as error:
        sys.exit(f"slice_sizes: {error}")
