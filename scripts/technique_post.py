"""Figures of the technique bench (benches/technique.sp) from technique.dat: run A (PCEN = 1)
from slot RESET_SLOTS, run B (PCEN = 0, the load reset to VCM) from slot 2 RESET_SLOTS + NSLOTS
+ TAIL_SLOTS, as the bench echoes them. Both runs must have had the same input, sample by sample.

Sample s evaluates in slot s + 2. Its evaluation starts at the end of that slot's gap (GAPL
falling through VDD/2) and ends at the end of the slot.
  step_mv     largest |XP - XN| in the first 2 ns of each evaluation
  peak_mv     the same over the first 5 ns
  settle_ns   longest time from the end of the gap until OUTP - OUTN stays within 1.2 mV of its
              value at the end of the slot
  sum_err_mv  largest |SO - (K_IN Vin - K_REF D Vref)| at the end of the pre-charge slot (s + 1),
              the target of cells/sum_bank.spice (Cin / Csum = 3.2, Cref / Csum = 1.8)
  steer_pct   largest share of ota_main's input-pair tail current steered to one side in the
              first 5 ns of each evaluation (0 balanced, 100 all of it): XP - XN read through
              the pair's transfer, which the bench sweeps slowly on a lone ota_main with its
              own bias cell at the same corner (pair_vd, pair_id_p, pair_id_n); a quasi-static
              estimate of how far the first stage leaves its linear range
  speedup_pct how much shorter settle_ns is than reset_settle_ns
"""
import numpy as np

from benchdata import at, decision, echoed, figure, read_wrdata, require_gate_monitor, run_dir
from make_cases import WARMUP
from settling import pair_transfer, peak_abs, settling_time, steering

VREF = 0.6
TOL = 1.2e-3
K_IN, K_REF = 3.2, 1.8     # sum_bank: Cin : Cref : Csum = 16 : 9 : 5
SAME_INPUT = 1e-3          # V, between the two runs' inputs of one sample


def gap_end(t, gapl, t_from, half):
    """First fall of GAPL through half after t_from (linear interpolation)."""
    i0 = np.searchsorted(t, t_from)
    g = gapl[i0:] - half
    k = np.nonzero((g[:-1] >= 0) & (g[1:] < 0))[0]
    if k.size == 0:
        raise SystemExit(f"no gap end after {t_from * 1e9:.1f} ns")
    k = k[0] + i0
    return t[k] + (t[k + 1] - t[k]) * (gapl[k] - half) / (gapl[k] - gapl[k + 1])


def inputs_differ(vin_a, vin_b, tol=SAME_INPUT):
    """Indices of the samples whose inputs differ by more than tol between the two runs."""
    a = np.asarray(vin_a, dtype=float)
    b = np.asarray(vin_b, dtype=float)
    if a.size == 0 or a.shape != b.shape:
        raise ValueError("the two runs need the same number of samples")
    return np.nonzero(np.abs(a - b) > tol)[0]


def figures(w, T, n, first_slot, pair):
    t = w["time"]
    half = 0.5 * np.max(w["v(xdut.gapl)"])
    t0 = first_slot * T
    x = w["v(xdut.xp)"] - w["v(xdut.xn)"]
    out = w["v(outp)"] - w["v(outn)"]
    so = w["v(xdut.sop)"] - w["v(xdut.son)"]
    steps, peaks, settles, sum_errs, steers, vins = [], [], [], [], [], []
    for s in range(WARMUP, n):
        ts = t0 + (s + 2) * T
        te = gap_end(t, w["v(xdut.gapl)"], ts, half)
        tend = ts + T - 0.1e-9
        steps.append(peak_abs(t, x, te, te + 2e-9))
        peaks.append(peak_abs(t, x, te, te + 5e-9))
        settles.append(settling_time(t, out, te, tend, TOL))
        steers.append(steering(t, x, te, te + 5e-9, *pair))
        # the pre-charge target of sample s, with the decision the circuit took
        vin = at(t, w["v(vsp)"] - w["v(vsn)"], t0 + (s + 1) * T - 1e-9)
        tp = t0 + (s + 2) * T - 0.1e-9
        d = int(decision(at(t, w["v(xdut.dh)"], tp), at(t, w["v(xdut.dl)"], tp), half))
        sum_errs.append(abs(at(t, so, tp) - (K_IN * vin - K_REF * d * VREF)))
        vins.append(vin)
    return (1e3 * max(steps), 1e3 * max(peaks), 1e9 * max(settles), 1e3 * max(sum_errs),
            steps, settles, 100 * max(steers), vins)


def main():
    rd = run_dir()
    require_gate_monitor(rd)
    T = echoed(rd, "tslot")
    n = int(round(echoed(rd, "nslots")))
    reset = int(round(echoed(rd, "reset_slots")))
    tail = int(round(echoed(rd, "tail_slots")))
    w = read_wrdata(rd / "technique.dat")
    # the ramp's input at the simulator's time points, less repeated points
    vd, first = np.unique(w["pair_vd"], return_index=True)
    pair = pair_transfer(vd, w["pair_id_p"][first], w["pair_id_n"][first])
    pc = figures(w, T, n, reset, pair)
    rs = figures(w, T, n, 2 * reset + n + tail, pair)
    bad = inputs_differ(pc[7], rs[7])
    if bad.size:
        raise SystemExit(f"samples {list(bad + WARMUP)} differ in input between the two runs: "
                         "tests/cases/technique_input.sp and the bench's slots disagree")
    for k, (a, b, c, d) in enumerate(zip(pc[4], pc[5], rs[4], rs[5])):
        print(f"# sample {k + WARMUP:2d}  step {a*1e3:7.2f} mV  settle {b*1e9:6.2f} ns"
              f"   reset: step {c*1e3:7.2f} mV  settle {d*1e9:6.2f} ns")
    figure("step_mv", pc[0])
    figure("peak_mv", pc[1])
    figure("settle_ns", pc[2])
    figure("sum_err_mv", pc[3])
    figure("steer_pct", pc[6])
    figure("reset_step_mv", rs[0])
    figure("reset_peak_mv", rs[1])
    figure("reset_settle_ns", rs[2])
    figure("reset_steer_pct", rs[6])
    figure("speedup_pct", 100.0 * (rs[2] - pc[2]) / rs[2])


if __name__ == "__main__":
    main()
