"""Reading what the benches write: ngspice wrdata files and the figures echoed in run.log."""
import os
import re
import sys
from pathlib import Path

import numpy as np


def run_dir():
    """The bench's run folder ($SIGNOFF_DIR), or the folder given on the command line."""
    if len(sys.argv) > 1:
        return Path(sys.argv[1])
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise SystemExit("no run folder: SIGNOFF_DIR is not set")
    return Path(d)


def read_wrdata(path):
    """A wrdata file written with wr_singlescale and wr_vecnames: {name: column}."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: missing (the simulation did not finish)")
    with path.open() as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise SystemExit(f"{path}: {data.shape[0]} rows, {data.shape[1]} columns for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise SystemExit(f"{path}: values that are not finite")
    cols = {n.lower(): data[:, i] for i, n in enumerate(names)}
    return cols


def echoed(run_folder, name):
    """The value the deck printed as 'name = number' in run.log (the last one)."""
    log = Path(run_folder) / "run.log"
    if not log.is_file():
        raise SystemExit(f"{log}: missing")
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log.read_text(), re.M)
    if not found:
        raise SystemExit(f"{log}: no value of {name}")
    return float(found[-1])


def at(t, y, when):
    """y at the times 'when', by linear interpolation."""
    return np.interp(when, t, y)


def decision(dh, dl, half):
    """The sub-ADC decision from the two comparator outputs (scalars or arrays):
    D = +1 if DH is high, -1 if DL is low, else 0."""
    return np.where(np.asarray(dh) > half, 1, np.where(np.asarray(dl) < half, -1, 0))


def samples(w, t0, T, n, vref=0.6):
    """Per sample s of 0..n-1, with slot 0 from t0 and slots of T: the differential input held
    at the end of slot s, the residue instant (end of slot s + 2), the residue on OUTP - OUTN
    then, the circuit's decision D (from D1H/D1L then) and the ideal residue 2 Vin - D Vref."""
    t = w["time"]
    s = np.arange(n)
    vin = at(t, w["v(vsp)"] - w["v(vsn)"], t0 + (s + 1) * T - 1e-9)
    tr = t0 + (s + 3) * T - 0.1e-9
    vres = at(t, w["v(outp)"] - w["v(outn)"], tr)
    half = 0.5 * max(w["v(d1h)"].max(), w["v(d1l)"].max(), 1.0)
    d = decision(at(t, w["v(d1h)"], tr), at(t, w["v(d1l)"], tr), half)
    return vin, tr, vres, d, 2 * vin - d * vref


def figure(name, value, fmt="{:.4f}"):
    if not np.isfinite(value):
        raise SystemExit(f"{name}: not finite")
    print(f"{name} = " + fmt.format(value))


def require_gate_monitor(run_folder):
    """The gate-order monitor (benches/gate_monitor.inc) must have run: its two figures are
    printed (echoed() ends the script when one is missing). Their values are judged by the
    sign-off rows *_gate_overlap and *_gate_order, not here."""
    for name in ("gate_overlap", "gate_order"):
        echoed(run_folder, name)
