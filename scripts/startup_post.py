"""Figures of the startup bench (benches/startup.sp) from startup.dat (design review R5).

Timing as in the residue bench: slot 0 is the first after the RSTN release (it starts at
RSLOTS * T); sample s is held at the CLK rise that ends slot s, ota_sum ends its transfer of it
at the end of slot s + 1 (pre-charging the MDAC2 bank that is the main OTA's load in slot s + 2),
and its residue is on OUTP - OUTN at the end of slot s + 2, with its decision on D1H/D1L.
The input repeats a period of PERIOD samples, so samples PERIOD apart follow the same inputs.

The sequencer registers PCEN at the slot boundary (logic/seq.sv). PCEN is registered low from slot
PCOFF and high again from slot PCON: ota_sum stays powered until PCEN has been low at six slot
boundaries (it is off in slot PCOFF + 5 only, where the bus is reset to VCM: sample PCOFF + 4),
and is woken in slot PCON, from where it drives the bus again: sample PCON - 1 is the first that
a waking ota_sum pre-charges, and the first counted after PCEN's return. Samples up to
PCOFF + 3 count as pre-charged before PCEN falls.

After the RSTN release (samples 0 .. PCOFF + 2):
  cm_main_mv     main OTA's output common mode at the residue instant of the first counted sample
                 (WARMUP) minus its settled value: that of the last sample of the run with the
                 same place in the input period (the same inputs before it)
  cm_sum_mv      the same for ota_sum's output common mode at the end of its transfer
  first_ok_slot  the first sample from which every residue error, e = Vres - (2 Vin - D Vref)
                 with D the circuit's own decision, less the settled mean, is within ERR_LIMIT_MV
                 through the last sample of the phase (PCOFF + 2 + 1 if none is)
  err_mv         max |e - mean| over the counted samples (WARMUP .. PCOFF + 2)
After PCEN's return (samples PCON - 1 .. NSLOTS - 1), the same with the suffix _pcen, and
first_ok_pcen_slot counts from slot PCON (so -1 is the sample that ota_sum transfers in its
wake-up slot).
The settled mean is that of e over the last period before PCEN falls (samples PCOFF ..
PCOFF + 3). Run: python3 scripts/startup_post.py [RUN_FOLDER] (default $SIGNOFF_DIR).
"""
import numpy as np

from benchdata import at, echoed, figure, read_wrdata, require_gate_monitor, run_dir, samples

VREF = 0.6
PERIOD = 4               # samples of the bench's input period (benches/startup.sp)
WARMUP = 8               # samples after the RSTN release before the first counted one: the
                         # residue bench's warm-up that this bench justifies (6 left ota_sum's
                         # output common mode 2.1 and 1.6 mV off at ss_cold and ff_hot)
HOLD_SLOTS = 5           # slots that ota_sum keeps pre-charging after PCEN is registered low
ERR_LIMIT_MV = 1.2       # the residue_error row


def first_ok(err_mv, first):
    """Index (from 'first') of the first sample from which |err| stays within the limit."""
    bad = np.where(np.abs(err_mv) > ERR_LIMIT_MV)[0]
    return first if bad.size == 0 else first + int(bad[-1]) + 1


def main():
    rd = run_dir()
    require_gate_monitor(rd)
    w = read_wrdata(rd / "startup.dat")
    T = echoed(rd, "tslot")
    rslots = int(round(echoed(rd, "rslots")))
    n = int(round(echoed(rd, "nslots")))
    pcoff = int(round(echoed(rd, "pcoff")))
    pcon = int(round(echoed(rd, "pcon")))
    t = w["time"]
    t0 = rslots * T
    a_last = pcoff + HOLD_SLOTS - 2         # last pre-charged sample before PCEN falls
    b_first = pcon - 1                      # first sample a waking ota_sum pre-charges
    b_count = b_first                       # and the first counted after PCEN's return
    if WARMUP > a_last or b_count + PERIOD > n - 1 or a_last - PERIOD + 1 < 0:
        raise SystemExit(f"the sequence ({n} samples, PCEN off {pcoff}, on {pcon}) is too short "
                         f"for a warm-up of {WARMUP} and a period of {PERIOD}")
    if t[-1] < t0 + (n + 2) * T - 0.2e-9:
        raise SystemExit(f"the transient ends at {t[-1]*1e9:.1f} ns, before the last residue")

    s = np.arange(n)
    vin, tr, vres, d, ideal = samples(w, t0, T, n, VREF)
    half = 0.5 * max(w["v(d1h)"].max(), w["v(d1l)"].max(), 1.0)
    e = vres - ideal
    settled = slice(a_last - PERIOD + 1, a_last + 1)
    e0 = e - e[settled].mean()
    cm_main = at(t, 0.5 * (w["v(outp)"] + w["v(outn)"]), tr)
    cm_sum = at(t, 0.5 * (w["v(xdut.sop)"] + w["v(xdut.son)"]), t0 + (s + 2) * T - 0.1e-9)
    pdn = at(t, w["v(xdut.pdn)"], t0 + (s + 2) * T - 25e-9)   # ota_sum off during the transfer

    for k in s:
        mark = "off" if pdn[k] > half else "   "
        print(f"# sample {k:2d} vin {vin[k]*1e3:+8.2f} mV  D {d[k]:+d}  vres {vres[k]*1e3:+9.3f} mV"
              f"  err {e0[k]*1e3:+8.3f} mV  cm_main {cm_main[k]:.5f} V  cm_sum {cm_sum[k]:.5f} V"
              f"  ota_sum {mark}")

    def settled(k):
        """The last sample of the run with the same place in the input period as sample k."""
        return k + (n - 1 - k) // PERIOD * PERIOD

    # after the RSTN release
    k0 = WARMUP
    figure("cm_main_mv", 1e3 * (cm_main[k0] - cm_main[settled(k0)]))
    figure("cm_sum_mv", 1e3 * (cm_sum[k0] - cm_sum[settled(k0)]))
    figure("first_ok_slot", first_ok(e0[:a_last + 1] * 1e3, 0), "{:d}")
    figure("err_mv", np.max(np.abs(e0[k0:a_last + 1])) * 1e3)
    # after PCEN's return
    k0 = b_count
    figure("cm_main_pcen_mv", 1e3 * (cm_main[k0] - cm_main[settled(k0)]))
    figure("cm_sum_pcen_mv", 1e3 * (cm_sum[k0] - cm_sum[settled(k0)]))
    figure("first_ok_pcen_slot", first_ok(e0[b_first:] * 1e3, b_first) - pcon, "{:d}")
    figure("err_pcen_mv", np.max(np.abs(e0[k0:])) * 1e3)
    # ota_sum must have been off for the transfer of sample PCOFF + 4 only (slot PCOFF + 5)
    off = pcoff + HOLD_SLOTS - 1
    if not (pdn[off] > half and pdn[:off].max() < half and pdn[off + 1:].max() < half):
        raise SystemExit("ota_sum's power-down did not follow PCEN as logic/seq.sv describes")


if __name__ == "__main__":
    main()
