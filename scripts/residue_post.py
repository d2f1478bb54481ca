"""Figures of the residue benches (benches/residue.sp, residue26.sp) from residue.dat.

Sample s (slot 0 = the first after reset) is held at the CLK rise that ends slot s; its
decision D leaves on D1H/D1L during slot s + 2, at whose end OUTP - OUTN is its residue, just
before MDAC2's top plate opens. MDAC2 bank s mod 4 holds it through slot s + 3.

  err_mv       max |e - mean(e)| over the counted samples, e = Vres - (2 Vin - D Vref)
  err_held_mv  the same from the charge MDAC2 holds (bottom minus top plate, P minus N)
  held_diff_mv largest per-sample difference between the two errors, each less its mean over
               the counted samples (design review R2: within 0.1 mV)
  mem_mv_per_v slope of e(s) on the ideal residue of s - 1 (design review R2: < 0.5 mV/V)
  cm_mv        how far either OTA's output common mode at the first counted sample is from
               its value one input period (PERIOD slots) later, after the same inputs: what is
               left of the start-up (design review R5: rows residue_cm, residue26_cm, <= 1 mV);
               cm_main_mv and cm_sum_mv are the two OTAs' parts of it, with their sign
  d_errors     decisions that differ from the ideal +-Vref/4 thresholds, outside a +-60 mV band
  crossing_missing  thresholds (of the two) next to which the counted samples within 35 mV did
               not give both neighbouring codes (design review P3: a crossing never exercised
               hides a Cs/Cf ratio error)
"""
import numpy as np

from benchdata import at, echoed, figure, read_wrdata, require_gate_monitor, run_dir, samples
from make_cases import PERIOD as INPUT_PERIOD
from make_cases import RESET_SLOTS
from make_cases import RESIDUE_WARMUP as WARMUP

VREF = 0.6
PERIOD = len(INPUT_PERIOD)  # slots of the residue case's input period
CM_LIMIT_MV = 1.0
NEAR_V = 0.035              # a sample is next to a threshold within this distance


def held_difference(e, e_held):
    """Largest |(e_held - mean) - (e - mean)| over the samples: the residue MDAC2 holds against
    the one on OUT, sample by sample, each less its own mean (the figures err_mv and err_held_mv
    remove theirs too)."""
    e = np.asarray(e, dtype=float)
    e_held = np.asarray(e_held, dtype=float)
    if e.size == 0 or e.shape != e_held.shape:
        raise ValueError("the two error series differ in length or are empty")
    return float(np.max(np.abs((e_held - e_held.mean()) - (e - e.mean()))))


def main():
    rd = run_dir()
    require_gate_monitor(rd)
    w = read_wrdata(rd / "residue.dat")
    T = echoed(rd, "tslot")
    n = int(round(echoed(rd, "nslots")))
    t = w["time"]
    t0 = RESET_SLOTS * T
    s = np.arange(n)
    vin, tr, vres, d, ideal = samples(w, t0, T, n, VREF)
    e = vres - ideal
    c = s >= WARMUP
    if c.sum() < 24:
        raise SystemExit(f"only {c.sum()} counted samples")
    ec = e[c]
    err_mv = np.max(np.abs(ec - ec.mean())) * 1e3

    th = t0 + (s + 3) * T + 0.5 * T
    held = np.zeros(n)
    for k in range(n):
        b = k % 4
        vp = w[f"v(xdut.xm2b{b}.bp)"] - w[f"v(xdut.xm2b{b}.topp)"]
        vn = w[f"v(xdut.xm2b{b}.bn)"] - w[f"v(xdut.xm2b{b}.topn)"]
        held[k] = at(t, vp - vn, th[k])
    eh = (held - ideal)[c]
    err_held_mv = np.max(np.abs(eh - eh.mean())) * 1e3

    # memory: error of sample s against the ideal residue of s - 1
    prev = ideal[np.where(c)[0] - 1]
    slope = np.polyfit(prev, ec, 1)[0] * 1e3

    # output common modes: main OTA at the residue instant, ota_sum at the end of its transfer,
    # for the first counted sample and the one a period later (the same inputs before both)
    k0, k1 = WARMUP, WARMUP + PERIOD
    if k1 >= n:
        raise SystemExit(f"the sequence is shorter than the warm-up and a period ({n} slots)")
    cm_main = at(t, 0.5 * (w["v(outp)"] + w["v(outn)"]), tr[[k0, k1]])
    ts_end = t0 + (s + 2) * T - 0.1e-9
    cm_sum = at(t, 0.5 * (w["v(xdut.sop)"] + w["v(xdut.son)"]), ts_end[[k0, k1]])
    cm_main_mv = 1e3 * (cm_main[0] - cm_main[1])
    cm_sum_mv = 1e3 * (cm_sum[0] - cm_sum[1])
    cm_mv = max(abs(cm_main_mv), abs(cm_sum_mv))

    band = (np.abs(np.abs(vin) - VREF / 4) > 0.06)
    dref = np.where(vin > VREF / 4, 1, np.where(vin < -VREF / 4, -1, 0))
    d_errors = int(np.sum((d != dref) & band & c))

    missing = 0
    for th_v, code in ((VREF / 4, 1), (-VREF / 4, -1)):
        near = c & (np.abs(vin - th_v) <= NEAR_V)
        codes = set(int(x) for x in d[near])
        if not {0, code} <= codes:
            print(f"# threshold {th_v*1e3:+.0f} mV: codes {sorted(codes)} next to it, not both 0 and {code:+d}")
            missing += 1

    for k in np.where(c)[0]:
        print(f"# sample {k:2d} vin {vin[k]*1e3:+8.2f} mV  D {d[k]:+d}  vres {vres[k]*1e3:+9.3f} mV"
              f"  err {e[k]*1e3:+8.3f} mV  held err {(held[k]-ideal[k])*1e3:+8.3f} mV")
    figure("err_mv", err_mv)
    figure("err_mean_mv", ec.mean() * 1e3)
    figure("err_held_mv", err_held_mv)
    figure("held_diff_mv", held_difference(ec, eh) * 1e3)
    figure("mem_mv_per_v", slope)
    figure("cm_mv", cm_mv)
    figure("cm_main_mv", cm_main_mv)
    figure("cm_sum_mv", cm_sum_mv)
    figure("cm_main_v", cm_main[0])
    figure("cm_sum_v", cm_sum[0])
    figure("d_errors", d_errors, "{:d}")
    figure("crossing_missing", missing, "{:d}")
    if cm_mv > CM_LIMIT_MV:
        print(f"# output common mode still moving by {cm_mv:.3f} mV after the warm-up (R5): "
              "the rows residue_cm / residue26_cm fail")


if __name__ == "__main__":
    main()
