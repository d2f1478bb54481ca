comparator: sub-ADC thresholds of Bhapre by bisection (ladder and both comparators)
* The ladder (REFP 1.2 V, REFN 0.6 V) and both comparators as in the ADC: the high
* one (TP = T5, TN = T3, threshold +150 mV) and the low one (TP = T3, TN = T5,
* -150 mV) share the differential input, which comes from a source at 0.9 V common
* mode through 50 Ohm a side. Both are strobed together from one source (0.1 ns
* edges, high 0.5 .. 25.5 ns of each 50 ns slot, as clkgen's STB).
*
* Bisection in the circuit: one strobe per 50 ns slot, 10 slots per bisection.
* Slot 0 and 1 put the input at the two ends of the bracket (nominal -/+ span, or
* +/- for the reversed order), slot 2 at the nominal threshold, and after each
* decision j >= 2 (captured 20 ns into its slot) an integrator moves the input by
* -/+ span/2^(j-1) at 30 ns (while STB is low), so slot j+1 tests the next midpoint.
* The trip point is the midpoint after the 10th strobe (within span/256).
* The control block reads every decision and checks that Q and QB are
* complementary (a dead or stuck comparator fails, design review R7), that the
* two bracket ends decided 0 and 1 (so the threshold crosses inside the bracket),
* and that the input the integrator applied is the one the bisection asked for;
* any failure prints cmp_ok = 0 and no threshold figure.
*
* Runs (one sample keeps its mismatch across them), 10 strobes each:
*   hi  : high threshold, bracket +150 mV +/- 250 mV, low end first  -> hi_err_mv
*   lo  : low threshold, bracket -150 mV +/- 250 mV, low end first   -> lo_err_mv
*   hi fine, lo fine: bracket trip +/- 20 mV around the run above (0.16 mV steps)
*   hi fine R, lo fine R: the same with the high end first, so the first midpoint
*         follows a 0 decision instead of a 1 (approached from below);
*         hi_hyst_mv, lo_hyst_mv = trip(fine R) - trip(fine): the difference of
*         the two bisection directions
*   kick: hi fine with the low comparator's strobe held low;
*         kick_mv = trip(kick) - trip(hi fine) (design review R11: <= 3 mV)

VDD vdd 0 {vdd}
VREFP refp 0 1.2
VREFN refn 0 0.6
Xlad refp refn t3 t5 0 ladder

* strobe of both comparators (the slot of 50 ns is also in the PWL times below);
* ENL = 0 holds the low comparator's strobe low
VSTB stb 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 24.9n 50n)
VENL enl 0 1
BSTBL stbl 0 V = v(stb)*v(enl)

Xhi vdd 0 inp inn t5 t3 stb  qh qbh comparator
Xlo vdd 0 inp inn t3 t5 stbl ql qbl comparator
* output loads: the bridge into the sequencer and some wire
CQH qh 0 2f
CQBH qbh 0 2f
CQL ql 0 2f
CQBL qbl 0 2f

* bisection engine (ideal elements), all normalised to the bracket half-width SPAN
VNOM nom 0 0.15
VSPAN span 0 0.25
VORD ord 0 1
VSEL sel 0 1
* bracket ends: -1 in slot 0, +1 in slot 1, 0 from slot 2 on (times ORD)
VBR br 0 pwl(0 -1 30n -1 30.2n 1 80n 1 80.2n 0)
* update windows after the decisions of slots 2..8, area 1/2^(j-1) ns each
* (trapezoid 0.1 / 1.0 / 0.1 ns: area 1.1 ns * height)
VW w 0 pwl(0 0
+ 130n 0 130.1n {0.5/1.1} 131.1n {0.5/1.1} 131.2n 0
+ 180n 0 180.1n {0.25/1.1} 181.1n {0.25/1.1} 181.2n 0
+ 230n 0 230.1n {0.125/1.1} 231.1n {0.125/1.1} 231.2n 0
+ 280n 0 280.1n {0.0625/1.1} 281.1n {0.0625/1.1} 281.2n 0
+ 330n 0 330.1n {0.03125/1.1} 331.1n {0.03125/1.1} 331.2n 0
+ 380n 0 380.1n {0.015625/1.1} 381.1n {0.015625/1.1} 381.2n 0
+ 430n 0 430.1n {0.0078125/1.1} 431.1n {0.0078125/1.1} 431.2n 0)
* integrator: 1 nF, 1 A per unit of w; moves down after a 1, up after a 0
BACC 0 acc I = v(w)*(1 - 2*(v(sel)*(v(qh) > v(qbh) ? 1 : 0) + (1-v(sel))*(v(ql) > v(qbl) ? 1 : 0)))
CACC acc 0 1n
RACC acc 0 1e12
* differential input at 0.9 V common mode, 50 Ohm a side
BIP inp0 0 V = 0.9 + 0.5*(v(nom) + v(span)*(v(ord)*v(br) + v(acc)))
BIN inn0 0 V = 0.9 - 0.5*(v(nom) + v(span)*(v(ord)*v(br) + v(acc)))
RIP inp0 inp 50
RIN inn0 inn 50

* largest time step of the transients; 1 ns moved a fine run's trip by one bisection step
* (0.16 mV) in 18 of 22 runs and one coarse trip by 2 mV (10 samples and the nominal run at
* ss_cold and at ff_hot)
.param tstep_max=0.2n
.csparam tstep_max={tstep_max}

.control
set num_threads=1
* reltol 1e-4 with steps up to 0.2 ns: trip points within 0.2 mV of a 5 ps-step run
option reltol=1e-4
let nslot = 10
let ts = 50e-9
* each transient ends 5 ns after the last decision is read (20 ns into slot nslot - 1)
let tstop = (nslot - 1) * ts + 25e-9
let nrun = 7
let res = vector(7)
let runi = 0
* run table: 0 hi, 1 lo (bracket +/-250 mV: the figures), 2 hi fine, 3 hi fine
* reversed, 4 lo fine, 5 lo fine reversed, 6 kick (hi fine, low strobe held low);
* a fine run's nominal is the trip of run rfrom (its coarse run)
let rnom  = vector(7)
let rfrom = vector(7)
let rspan = vector(7)
let rord  = vector(7)
let rsel  = vector(7)
let renl  = vector(7)
let rnom[0] = 0.15
let rnom[1] = -0.15
let rfrom[0] = -1
let rfrom[1] = -1
let rfrom[2] = 0
let rfrom[3] = 0
let rfrom[4] = 1
let rfrom[5] = 1
let rfrom[6] = 0
let rspan = 0.02 + 0*rspan
let rspan[0] = 0.25
let rspan[1] = 0.25
let rord = 1 + 0*rord
let rord[3] = -1
let rord[5] = -1
let rsel = 1 + 0*rsel
let rsel[1] = 0
let rsel[4] = 0
let rsel[5] = 0
let renl = 1 + 0*renl
let renl[6] = 0
let bad = 0
let b = vector(10)
while runi < nrun
  let x_from = rfrom[runi]
  if x_from ge 0
    let rnom[runi] = res[x_from]
  end
  let x_nom = rnom[runi]
  let x_span = rspan[runi]
  let x_ord = rord[runi]
  let x_sel = rsel[runi]
  let x_enl = renl[runi]
  alter VNOM dc = x_nom
  alter VSPAN dc = x_span
  alter VORD dc = x_ord
  alter VSEL dc = x_sel
  alter VENL dc = x_enl
  tran 20p $&tstop 0 $&tstep_max
  meas tran vdd_v find v(vdd) at=1n
  let est = x_nom
  let j = 0
  while j < nslot
    let tc = j*ts + 20e-9
    if x_sel gt 0.5
      meas tran vq find v(qh) at=$&tc
      meas tran vqb find v(qbh) at=$&tc
    else
      meas tran vq find v(ql) at=$&tc
      meas tran vqb find v(qbl) at=$&tc
    end
    meas tran vap find v(inp0) at=$&tc
    meas tran van find v(inn0) at=$&tc
    let vapp = vap - van
    if abs(vq - vqb) lt 0.5*vdd_v
      echo "comparator bench: run $&runi slot $&j: Q and QB not complementary ($&vq, $&vqb)"
      let bad = 1
    end
    let b[j] = vq gt vqb
    if j eq 0
      let want = x_nom - x_ord*x_span
    end
    if j eq 1
      let want = x_nom + x_ord*x_span
    end
    if j ge 2
      let want = est
      let est = est + (1 - 2*b[j])*x_span/(2^(j-1))
    end
    if abs(vapp - want) gt 1e-4
      echo "comparator bench: run $&runi slot $&j: applied input $&vapp, bisection asked $&want"
      let bad = 1
    end
    let j = j + 1
  end
  let b0 = b[0]
  let b1 = b[1]
  if x_ord gt 0
    if (b[0] ne 0) or (b[1] ne 1)
      echo "comparator bench: run $&runi: no crossing inside the bracket (decisions $&b0, $&b1 at its ends)"
      let bad = 1
    end
  else
    if (b[0] ne 1) or (b[1] ne 0)
      echo "comparator bench: run $&runi: no crossing inside the bracket (decisions $&b0, $&b1 at its ends)"
      let bad = 1
    end
  end
  let res[runi] = est
  echo "run $&runi trip = $&est V"
  let runi = runi + 1
end
if bad ne 0
  echo "comparator bench: a decision failed, no threshold figures"
  echo "cmp_ok = 0"
  quit 0
end
echo "cmp_ok = 1"
let hi_err_mv = 1000*(res[0] - 0.15)
let lo_err_mv = 1000*(res[1] + 0.15)
let hi_hyst_mv = 1000*(res[3] - res[2])
let lo_hyst_mv = 1000*(res[5] - res[4])
let kick_mv = 1000*(res[6] - res[2])
echo "hi_err_mv = $&hi_err_mv"
echo "lo_err_mv = $&lo_err_mv"
echo "hi_hyst_mv = $&hi_hyst_mv"
echo "lo_hyst_mv = $&lo_hyst_mv"
echo "kick_mv = $&kick_mv"
.endc
.end
