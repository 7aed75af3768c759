Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause and its fix.
Figures are from the schematic, at the corner named, from the bench named.

Common-mode loop of the OTA was positive
----------------------------------------

With the common-mode loop broken at cmc, the loop gain of the first OTA was negative at dc,
and at ss_cold the loop bench showed a right-half-plane pole. The input common mode follows
the outputs through R_f, and the tail current followed the input common mode, so a positive
common-mode loop closed around the high-impedance first stage and only the CMFB held it.
Fix: the tail is cascoded, with its bias set so the cascode stays saturated at ss_cold, and
resistors return the output common mode to the first stage. The loop bench now shows a
positive common-mode loop gain and at least 64 degrees of margin at every corner.

Latched operating points
------------------------

Early channel operating points settled with both outputs at vdd, and once, at 125 C and
1.62 V, with both near 0.04 V while vcm was 0.405 V. A trim search on such a point reads a
small offset and passes. Fix: start-up devices in the OTA that conduct only when the input
pair is off and its tail rises to vdd. The trim search fails any operating point whose output
common mode is more than 0.3 V from 0.45 V, or that ngspice reached through its transient
fallback, and the startup bench times settling against a dc point whose common mode it checks.

OTA input noise above its budget
--------------------------------

The architecture budgets 2.5 nV/rtHz at 1 MHz for the OTA. The first cut gives 4.3 nV/rtHz at
tt and 5.4 at ss_hot (scratch .noise of the OTA in feedback). The first-stage loads give about
59 % of the noise power and the input pair 41 %; the pair alone gives 2.7 nV/rtHz, so 2.5 is
out of reach within 2.0 mA. The noise figure row is still met, because the switching mixer
presents a Z_bb of about 1.2 kohm, not the 0.5 kohm of the budget, so the OTA's noise gain is
about 3 instead of 6. No change was made; the noise bench prints the OTA's share at every
corner.

OTA dc gain below its budget
----------------------------

The OTA's open-loop dc gain is 59.2 dB at tt and 54.9 dB at ss_hot against the 60 dB budget.
A longer output driver raised tt to 60.1 dB but cut the ss_cold differential margin to 53
degrees, below the 55 degree limit, so it was reverted. The gain and bandwidth rows do not
depend on the last dB of loop gain.

Common-mode window left to the CMFB
-----------------------------------

vcm is vdd/4 from a res_high_po divider, 0.405 to 0.495 V over 1.62 to 1.98 V, which uses 45 of
the 50 mV that the output common mode may move. The CMFB diode was sized by simulation to keep
the loop's own error within 5 mV; the margins left are 2.9 mV at ss_hot_rc and 2.7 mV at
ff_cold. Mismatch in the CMFB pair can use them; the startup rows check the common mode at
every corner.

LO buffer current above its budget
----------------------------------

lobuf draws 5.1 mA at tt against 3.0 mA. The switch gates take about 2 mA; the rest is the
output stages' own capacitance and their shoot-through, since the pull-up is 2.8 times the
pull-down to lift the crossing near the switch threshold (design review, M7). Narrower switches
are no way out: 80 um gave 24.5 ohm at 0.50 V and ss_cold against 25. The supply power row is
met at tt with little margin.

The cause was measured later at tt with 90 um switches: the output stage drew 2.33 mA against
2.27 mA of plain charging current, so there was almost no shoot-through. The excess was the
input stage and its gating with 16 um PMOS in series (0.87 mA) and the output stages' own gate
charge (1.73 mA). lobuf was rebuilt with four stages a phase: a NAND of the LO input with the
equal-input detector's enable (series devices NMOS), a second stage whose pull-up to pull-down
ratio places the crossing, weak cross-coupling on the second-stage nodes, a driver and the
output stage. With the drawn core (extracted lop 24.2 fF, lon 26.2 fF) the channel draws
18.10 mW at tt (gain bench), and 18.75 mW with the 40 fF a line allowance added, from the
measured slope. lobuf costs 16.4 uW per fF added on each of lop and lon at fixed sizes (8.37,
9.19 and 10.00 mW with 0, 50 and 100 fF a line), about 1.03 times the charging power of both
lines; the two to three times of the review holds only if lobuf is resized to keep its edges.
Attempts on the way:

- A NAND input gate with a 1 um pull-up never rose within half an LO period and held lop high.
  Fix: 4 um.
- Three stages with a NOR gate first (8 + 8 um series PMOS) were too slow at ss_cold, and both
  outputs stayed low. Fix: four stages with NAND gating.
- Three stages with the gating in the driver crossed at 1.41 V at tt (5.9 % overlap) and 1.06 V
  at ss_cold (11.8 % dead time) and drew 5.68 mA, because the rising and falling paths passed
  through different numbers of PMOS. Fix: two PMOS and two NMOS in each path.
- Cross-coupling on the input-gate nodes latched one gate fully on in mismatch samples with
  both inputs high. Fix: the cross-coupling moved to the second-stage nodes, which that stage
  holds low in both equal states.
- An output PMOS of 100 um with a 24 um driver gave 60.1 and 58.9 ps at ss_cold with 65 fF a
  line but 19.27 mW. Fix: 90 um and 22 um. The edges at ss_cold are 57.1 and 53.0 ps with the
  extracted lines, and 64.0 and 59.5 ps with the whole 40 fF allowance on top, which misses the
  60 ps budget; a 100 um output PMOS would hold it for about 0.3 mW.

Gate voltage gain and load ratio
--------------------------------

The balun and match give a differential gate voltage of 3.3 times the available voltage, not the
1.7 of the budget. With a 1:1 load the channel would have about 37 dB of gain and compress above
-30 dBm, so the load became a 1:2.2 step-up, which brings the mixer current back near 12 mS of
the available voltage at tt.

V-I current over corners
------------------------

The gate bias replica sits at a lower drain voltage than the pair, and at L = 0.15 um the
current depends on it: 1.5 mA a side at ss_cold and 2.3 mA at ff_cold against 1.8 mA at tt.
The front end then gains 3.8 dB more at ff_cold, which matters for compression. A replica with
a matching cascode is the fix, built later as the replica stack described below.

Z_bb formula
------------

The architecture writes Z_bb = 2 R_on + (8/pi^2) TCR. With the 10 pF shunts the mixer applies a
square wave to the load, so the load's impedance at 3 and 5 f_LO counts, and the fundamental
term itself is (pi^2/8)(2 R_on + TCR). Fix: the noise bench measures Z_bb from a transient of
the switching mixer and load with 10 mV across the IF ports, at every corner, and the estimate
uses that value.

Supply power near its limit
---------------------------

With the V-I pair at 1.8 mA a side the channel drew 19.8 mW at tt (gain bench), against 20 mW,
and its gain was 30.9 dB against the 29 dB of the budget. Fix: the gate bias replica's mirror
was cut from 33 to 25 uA, so the pair runs at about 1.4 mA a side. The gain bench then gave
29.3 dB and 18.4 mW at tt and 25.5 dB at ss_hot; the noise bench gave 11.4 dB at ss_hot.

Output common mode over mismatch
--------------------------------

Ten mismatch samples of the held channel (lostop bench) put the output common mode at 0.431 to
0.473 V at tt (sigma 15 mV) and 0.369 to 0.435 V at ss_hot_rc (sigma 23 mV), while vcm = vdd/4
already takes 45 of the 50 mV that the window allows. Scaling the CMFB's pair and diode loads by
four in area lowered sigma only to 12 mV; scaling the bias block's 20 uA mirrors by sixteen
lowered it to 11 mV. Two causes share it about equally: the bias mirrors' current mismatch
between the OTA and the CMFB, and the CMFB's own diode loads and mirror into the OTA loads,
which its source degeneration refers to its input with a gain of about 2.5.

- Attempt 1, kept: the bias mirrors grew from 8 to 128 um2 a device. Sigma fell to 11 mV at tt
  and 17 mV at ss_hot_rc; the window is still missed at ss_hot_rc (0.379 V) and ff_cold
  (0.516 V).
- Attempt 2, reverted: half the CMFB degeneration with twice its bypass capacitor. Sigma fell
  to 7 mV at tt and 12 mV at ss_hot_rc, but the common-mode margin fell to 59 degrees at
  ss_cold and 54 degrees before the capacitor was doubled, and the window was still missed.
- Attempt 3, reverted: 25 % more CMFB tail current, for range. The output common mode moved
  to 0.57 to 0.72 V, because the CMFB's diode current sets the OTA loads by ratio.

The row output_cm_mismatch stays open. A CMFB with more gain ahead of its mirrors, and
compensation that keeps 60 degrees with it, is the fix still to be built.

Switch on-resistance is highest when hot
----------------------------------------

The design review bounds the switch on-resistance at ss_cold, where the overdrive is least.
The ron bench gives 20.2 ohm at ss_cold but 26.3 ohm at ss_hot, because mobility falls faster
with temperature than the threshold, and 24.9 ohm at ff, 1.62 V, 125 C. The row switch_ron now
runs at every corner and is open at ss_hot and ss_hot_rc. The gain, Z_bb and noise rows hold
there. One attempt, reverted: switches of 100 um (23.6 ohm at ss_hot) kept a 60 ps edge at
ss_cold only with a 10 % larger lobuf output stage (57 ps, scratch edge bench), and lobuf then
drew 5.5 mA at tt instead of 5.1. That margin is kept for the LO wiring of the drawn core
instead, because the supply row is the specification's and the 25 ohm is a budget.

The switches were widened to 96 um (16 fingers of 6 um) once lobuf's power was recovered, and
the ron bench now injects its test current at the core's mix_p port at the channel's own held
operating point. With the drawn core it reads 12.6 ohm at tt, 18.3 at ss_cold, 21.5 at ss_hot,
24.6 at ss_hot_rc and 6.3 at ff_cold, and the row is met. 90 um switches would read about
26 ohm at ss_hot_rc.

LO crossing against the noise figure
------------------------------------

Placing the crossing of lop and lon at the switches' threshold (design review, M7) with a 7 um
second-stage pull-up let the switches overlap at ss_hot. Z_bb fell to 605 ohm and the noise
figure rose to 13.34 dB at ss_hot against 13 (noise bench on the drawn core), while the gain
there did not improve (25.06 dB). The first-cut lobuf in the same channel gave 885 ohm and
12.34 dB. Fix: a 6 um pull-up, which places the crossing 0.13 to 0.17 V below the threshold at
ss_cold and ss_hot (1.14 and 1.09 V against 1.31 and 1.22 V) and gives 779 ohm and 12.63 dB.
M7's dead time and R1's noise gain pull against each other here. The whole signoff run then
showed Z_bb of 433 ohm at ff_cold against the 500 ohm row, because the crossing still lay above
the threshold there. Fix: a 4 um pull-up, which gives 1020 ohm at tt, 764 at ss_cold, 936 at
ss_hot, 767 at ss_hot_rc and 1036 at ff_cold (noise bench on the drawn core), and 12.23 dB at
ss_hot.

Common-mode loop fast and hot at low supply
-------------------------------------------

At ff, 1.62 V and 125 C (make crossings) the common-mode loop gain falls from 35 to 19 dB,
its margin to 52 degrees, and the output common mode to 0.378 V, 0.37 V with the passives high.
The lvt output drivers need so little gate voltage there that the first-stage nodes sit near
0.5 V while cmc reaches 0.70 V, the end of the CMFB's range: its diode carries nearly all of
its tail current. The first-stage loads were widened to w = 200 um, which lowers cmc to
0.571 V there, and with the CMFB and vcm changes recorded above the crossing reads about 64
degrees on the drawn core. It now runs in CI as the crossing rows on ff_cold at 125 C and 1.62 V.

Bench failures
--------------

The first noise bench ran its Z_bb transient before the .noise at 2.45 GHz. The .noise then
took its operating point with the LO in mid-transition and read a front-end gain 20 times too
low and a noise figure of 27 dB. The .noise now runs first.

The first gain bench stepped at 2 ps, and one zero-IF transient took 200 s at tt. It now steps
at 10 ps (40 points an LO period), which took 60 to 70 s.

Short OTA tail with a long diode
--------------------------------

The first step toward fewer fingers was a tail of l = 0.5 um (w = 400, nf = 16) mirrored from a
diode of the same length. The diode sat at about 1.1 V of source-drain voltage and the tail at
0.38 V, so channel-length modulation cut the tail to 685 uA instead of 790 and moved the output
common mode to 0.559 V at tt. Fix: a tail of l = 1 um and a bias diode of l = 1 um cascoded on
the tail cascode's gate line, so both sit at the same source-drain voltage.

Common-mode loop inverted at ss_cold
------------------------------------

With the l = 1 um tail of 32 fingers and cascodes of l = 0.35, 0.5 or 1 um, the common-mode loop
at ss_cold had a phase of -180 degrees at dc (loop bench, pm_cm_deg = 0). The tail's output
impedance at ss_cold headroom is too low, so the positive loop inside the OTA (the input common
mode follows the outputs through R_f, the tail current follows the input common mode) exceeded
unity. Fix: the resistors that return the output common mode to the first stage were halved
(l = 77 to 38.5 um), which gives 86 to 92 degrees, at a cost of the common-mode dc loop gain
(36 to 29 dB) and about 1.7 dB of differential loop gain at tt.

CMFB error pair in triode
-------------------------

Tying the pair's bodies to vdd alone left its source-drain voltage at 0.111 V against a Vdsat of
0.163 V at ff, 1.62 V, 125 C. First-stage loads of w = 200 um lowered cmc from 0.706 to 0.571 V
and raised it to 0.227 V; a pair of l = 1 um and the new vcm raised it to 0.344 V there, and
0.43 V or more at the five corners. The headroom bench prints it at every corner.

Output common mode over mismatch, second round
----------------------------------------------

After the loop fix above the output common mode read 0.398 V at ss_hot_rc and 0.501 V at
ff_cold with the mixer held (attempt 4), because vcm = vdd/4 moves 45 mV over the supply range.
A first vcm of vdd/6 plus an ibias share through the divider put ss_cold at 0.449 V and inverted
the ss_cold common-mode loop once more (attempt 5). The kept vcm is 2/13 of vdd plus a 5 uA share
of ibias through the divider: the resistors run high where the supply is low (ss_hot_rc) and low
where it is high (ff_cold), so the two terms cancel at the window's ends. The CMFB output diodes
(w = 41.9 um) set the systematic common-mode error; 42.2 um put ss_hot at 0.3995 V. Ten mismatch
samples gave 0.445 to 0.475 V at tt, 0.437 to 0.467 V at ss_hot_rc and 0.456 to 0.485 V at
ff_cold on the schematic (sigma 11 mV).

With the core drawn and extracted the whole signoff run read 0.445 to 0.492 V at tt, 0.437 to
0.483 V at ss_hot_rc and 0.456 to 0.502 V at ff_cold (sigma 13 to 14 mV), so one sample of ten
misses the window at ff_cold by 2 mV, while ss_hot sits at 0.404 V before mismatch. The spread
between ss_hot and ff_cold before mismatch (67 mV) and three sigma of mismatch do not fit the
100 mV window together. vcm itself reads 0.412 V at ss_hot, 0.466 V at ss_hot_rc and ff_cold
and 0.464 V at tt (headroom bench), so the resistor corners move the ibias share by about
+/-13 %.

- Attempt 6, reverted: 2/15 of vdd plus a 6 uA share, to trade supply for resistor
  sensitivity. Every corner rose instead (ff_cold 0.481 V, ss_hot_rc 0.477 V, ss_hot 0.419 V
  before mismatch), and ten samples reached 0.511 V at ff_cold and 0.507 V at ss_hot_rc.

The row output_cm_mismatch stays open with its figure. A vcm that tracks neither the supply
nor the resistor corner (a bandgap-derived reference, or a CMFB whose own offset sigma is
halved by area) is the fix still to be built.

Bias cascodes without headroom
------------------------------

A 10.5 kohm shift resistor and a 20 uA vcm source diode of w = 16, l = 4 um put the bias
cascodes at -0.009 and -0.024 V of margin at ss_cold and the vcm leg at -0.166 V. Fix: a
6.3 kohm shift resistor, cascodes of w = 32 um and a source diode of w = 40, l = 2 um.

Extracted core slower than planned
----------------------------------

The first drawn core held 442 devices, 43 of them dummies and 63 of them DAC unit fingers, and
the three-copy zero-IF transient took 18.2 minutes at tt on it, against about 3.5 minutes on the
schematic, on a loaded machine. A 40-cycle scratch transient of one channel spent 4.9 times as
long in device evaluation as the schematic, for the same time points. Fix: the DAC's upper bits
take units four times wider (18 unit fingers instead of 63, the mirror input four wide fingers),
which brought the core to 380 devices; the start-up transients step at 5 ns instead of 1 ns,
the if5 transient covers one IF period after settling instead of two, and the LO-running
offset takes one transient of 220 cycles a sample.

MIM capacitance counted twice over capm
---------------------------------------

Magic's extraction counts met4 over met3 coupling (84 aF/um2) even where capm lies between the
plates, which adds about 4 % to every MIM, 0.34 pF on each C_f. Drawing met4 as stripes only
cut one such coupling from 104 to 86 fF, because the fringe term dominates, so the full plate
was kept and the extracted figures carry the overcount.

Layout rule slips
-----------------

Tap-ring licons near the li1 ends at the ring corners failed li.5 in both decks; the ring licons
now stay inside the inner box. A MIM plate 1.34 um from met3 in the channel below failed capm.11
in Magic; MIM plates now start 2.0 um above the row base.

Model gain low by half the V-I current
--------------------------------------

The first model bench drew the V-I output admittance from a second V-I instance in the same
deck, on the same ib_vi node as the one that drives the load. The two gate-bias replicas shared
one mirror current, so the V-I under test ran at about half its bias, the shorted mixer port
carried 11.4 mS of current per available volt instead of 19.2 mS at tt, and the model's gain read
4.4 dB below the channel. Fix: the output admittance is taken on the V-I of the static-curve
deck, which has its own bias block, with chokes between its drain sources and its drains.

Model gain against the V-I's load current
-----------------------------------------

The load's current ratio was first taken as the current into the load over the mixer port
current. That current is what the V-I's transconductance current leaves after the tuning
capacitor and the drain capacitance take their share, so the model, which starts from the
transconductance of the static curve, read 0.41 dB low at tt and 0.85 dB low at ss_cold on the
extracted core. Fix: the ratio is the transconductance current over the shorted port's current;
the model then agrees within 0.1 dB at tt, ss_cold, ss_hot and ss_hot_rc.

Baseband impedance of the model ten times too high
--------------------------------------------------

Z_bb = 2 R_on + (8/pi^2) TCR_mix with the load's TCR referred to the mixer port gave about
10 kohm, against 1.0 kohm from the noise bench's transient at tt on the extracted core. The
mixer port is not resonant: with the switches off it reads 5.6 kohm in parallel with 65 fF
differential at tt, and the switches carry that capacitance from one OTA input to the other each
half LO cycle, which is a conductance of 4 f_LO C. Fix: the model takes the port's parallel
resistance and capacitance from an .ac and adds the switched-capacitance term. It now gives
794 ohm at tt against 1020 from the noise bench, and 708 to 849 ohm at the slow corners against
764 to 936.

Static TIA curve stalls at ff_cold
----------------------------------

The held TIA's compression was first read from a .dc sweep of its input current from -1.2 to
+1.2 mA. At ff_cold on the extracted core the deck took 9 to 10 minutes inside a sign-off run,
against about one minute when the same composed deck ran in a plain ngspice. The difference is
the ngspice initialisation that signoff supplies, whose HSPICE compatibility mode made every point
past clipping take gmin stepping (134 times in 122 points), even with the sweep run outward from
zero in two halves. A 24 us current ramp in its place ran in under a minute and agreed with the
sweep within 2 mV up to 350 uA, but it lags at the knee, and with the OTA starved of bias (the
planted fault) it read the model's 1 dB point at -28 dBm where the sweep read -31 dBm. Fix: the
TIA's describing gain is measured directly, with a 2.45 MHz tone into the OTA inputs at sixteen
amplitudes from 20 uA to 1.2 mA, three periods each. The deck takes about a minute, and the
model's 1 dB point agrees with the .dc sweep within 0.3 dB at tt and ff_cold.

Output common mode over mismatch, third round
---------------------------------------------

Stepping each threshold by its kit sigma at tt gave a common-mode sigma of 12.6 mV, 59 % of its
variance from the OTA's own bias diode, which set the OTA tail while a separate diode set the
CMFB tails. A fractional error between those tails reaches the output as about 0.5 V times the
error, because the CMFB balances currents through a degenerated pair. Ten samples at ss_hot on
the extracted core (lostop bench) read 0.392 to 0.430 V, since the row had not sampled ss_hot.

- Attempt 7, reverted: the CMFB output diodes at l = 4 um against the loads' l = 2 um, for four
  times their area. The two lengths differ by a steady 23 to 24 mV of threshold, which gm/Id
  turns into a current ratio that moves with temperature, so the built-in common-mode error
  spread 26 mV over the corners against 18 mV before. Four times the area by width would have
  cost about 1.3 mW.
- Attempt 8, reverted: the degeneration cut to 1.2 kohm. Sigma fell from 5.8 to 4.3 mV at
  ff_cold, but the common-mode margin at ss_hot fell to 62.5 degrees (67.3 with a larger bypass
  capacitor).
- Kept: one bias reference (w = 40 um, 40 uA) sets the OTA tail and both CMFB tails, so its own
  mismatch moves them alike, and the CMFB's own diode is gone. The output diodes keep the loads'
  length at twice the area and twice the CMFB current, the degeneration is 1.6 kohm with a
  31 um bypass capacitor, and the vcm source has four times its area, which re-centres vcm.
  Before mismatch the common mode runs from 0.422 V (ss_hot) to 0.478 V (ff_cold) on the
  schematic, and the sigma at ff_cold is 4.8 mV by threshold steps. Ten samples at every corner
  on the extracted core read 0.416 to 0.492 V.

Ten schematic samples at tt read 0.467 to 0.477 V against 0.466 to 0.487 V extracted, and 20
seeds at ff_cold gave a sigma of 5.9 mV on the schematic against 7.2 mV extracted. The cause is
not found, so only the extracted run is taken for this row.

Tail cascode without headroom at ss_cold
----------------------------------------

The OTA tail cascode had 0.132 V against a Vdsat of about 0.119 V at ss_cold, and lost 0.61 V of
it for every volt that the output common mode rose, so 2 mV of threshold on the CMFB output diode
turned the common-mode loop's dc gain negative in one of ten samples (loop bench, extracted
core). The room is vdd less the input pair's source-gate voltage (about 0.8 V for the lvt pair at
ss, -40 C) less the input common mode, which leaves about 0.35 V for the tail and its cascode.
Re-centring the common mode with the old pair and cascode left the cascode 0.082 V above Vdsat.
Fix: the input pair at l = 0.5 um and 720 um a side (360 um2 of gate a device), which lowers its
source-gate voltage by about 85 mV, the cascode at l = 0.35 um, and its bias diode from 12 to
34 um, which holds the tail near 0.21 V. The cascode then keeps 0.129 V above Vdsat at ss_cold
before mismatch and about 0.115 V at the highest extracted sample (schematic probe at that
common mode). The shorter pair costs 6 dB of the OTA's dc loop gain (57.2 to 51.3 dB at tt) and
about 1.3 times the input offset sigma, which the offset rows with the LO running carry.

Benches that name the core's ports
----------------------------------

Removing the core's ib_cmfb port made every bench that instantiates the core or the bias block
directly fail with 'unknown subckt', and a run started before the layout was rebuilt stopped in
its transient. Fix: the loop, core, noise and model decks follow the port list, and the layout is
rebuilt before any channel run (make signoff and .ci/run build it first).

Model gain built from its blocks
--------------------------------

With no measured mixer current in the gain chain, the short-circuit current at the mixer port
first read 0.31 dB high at tt on the extracted core. About 0.1 dB came from taking g_m from the
V-I stage's static curve (11.30 mS) instead of an .ac at 2.45 GHz (11.16 mS), and about 0.22 dB
from the shunt capacitance at sp and sn, which takes 2.5 % of the secondary current. Fix: g_m
from the .ac at the LO frequency, and the core's RF input measured as a shunt and a series branch
(model_coupling.sp). The block-built port current then agrees with the measured one within
0.004 dB at tt.

A share built from TCR and L_EQ at the primary did not describe the load either. TCR belongs to
the secondary closed by the reactance that gives the primary its largest parallel resistance (a
32 fF capacitor), while the channel closes it with the coupling MIMs and the mixer, which leaves
the primary at 70 to 80 ohm in parallel. Fix: the load's Norton equivalent at the mixer port from
the windings' impedances, with the V-I stage's complex output admittance on the primary, and TCR
held against the .ac of the tuned load by the row model_tcr.

Scratch decks read the V-I stage wrongly until they ran with the run folder's ngspice start-up
file: without its HSPICE compatibility mode the V-I stage read 12.86 mS instead of 11.3 mS and
its output resistance 14.9 kohm instead of 21.0 kohm.

DAC step bench
--------------

The first dacstep deck measured steps of 0, because each alter failed after 'destroy all' had
removed the supply vector that the code levels used. Fix: the supply is kept in a shell
variable. With every code preset to 1e30, a deck whose every op failed would still have printed
steps of 1.5 mV, twice the limit and no more. Fix: the presets alternate in sign, so an
unmeasured code reads as a step of about 2e33 mV.

Source stepping alone
---------------------

Every operating point of the extracted channel fails direct Newton iteration, and the gmin
stepping that follows takes 3 to 5 s an op in the trim search. Source stepping alone
(option gminsteps=0) finds the same point within 1 uV in under 1 s, but in one of ten samples at
ss_cold (lostop bench) it failed and ngspice fell back to a transient op. The decks therefore
keep ngspice's default, and only the trim search, which reads every step's log, starts each step
with source stepping and runs a step that fell back again with gmin stepping.

Output common mode at fast devices, high supply and high passives
-----------------------------------------------------------------

make crossings on the extracted core read 0.531 V with the mixer held at ff, 1.98 V, -40 C and
passives high, against the 0.40 to 0.50 V window, and 0.410 V at ss, 1.62 V, -40 C, passives
low. vcm is 2/13 of vdd plus a share of ibias through the divider, so that the supply and the
resistor corner cancel where the locked corners pair them (high supply with low passives at
ff_cold, low supply with high passives at ss_hot_rc). At the crossing both terms are high
together: the supply term alone is 28 mV above its value at 1.8 V, and the resistors add about
13 % to the ibias share. One shared reference takes the mismatch out of the window but not this
spread, which needs a vcm that tracks neither the supply nor the sheet resistance. The crossing
stays listed in signoff/pending.

Switch on-resistance after the common mode moved
------------------------------------------------

With vcm re-centred, the held channel at ss_hot_rc sits at 0.504 V (DAC lift included) instead of
about 0.48 V, and a whole signoff run read 26.1 ohm for one 96 um switch there against the row's
25 ohm (ron bench, extracted core). 108 um switches gave 23.2 ohm but a 60.5 ps rise at the switch
gates at ss_cold against lobuf's 60 ps budget (56.3 ps with 96 um, scratch edge deck on the
extracted core). Fix: 104 um switches of 16 fingers, which read 24.0 ohm at ss_hot_rc with a
59.0 ps rise and a 57.7 ps fall at ss_cold.

LO-running offset at the corners of highest noise gain
------------------------------------------------------

With the LO running, the held-mixer trim leaves the OTA's input offset multiplied by the
switching noise gain less one, and that gain rises from about 3.5 at tt to about 4.65 at ss_cold
and ss_hot_rc. Ten mismatch samples of the offset_lo bench read up to 4.78 mV at ss_cold and
4.73 mV at ss_hot_rc, against 3.23 mV at tt (extracted core). A scratch deck of one device over
40 samples gave a source-gate spread of 0.55 mV for one 720 um by 0.5 um input device at its
operating current, and 0.32 mV for a first-stage load, whose gm is 0.8 of the pair's.

A first attempt doubled the pair's width at l = 0.5 (1440 um, 52 fingers). It lowered the
single device's spread to 0.40 mV, but the pair's doubled drain capacitance and the Miller
zero resistor put a pole near the crossing, and pm_dm fell from 62.3 to 56.2 degrees at ss_cold
(loop bench); a 20 % larger C_c alone gave 57.3. With the zero resistor shortened from 1.5 to
0.8 um and C_c at 30 by 48 um, every phase margin was back above 66 degrees, but the same ten
samples still read up to 6.2 mV at ss_cold.

Fix: the pair at 1440 um by 1 um (1440 um2 a device, 0.29 mV of spread a device in the scratch
deck), with the shorter zero resistor and the larger C_c. The offset_lo bench reads 0.79 to
2.44 mV over the ten samples at ss_cold and ss_hot_rc and 0.66 to 1.60 mV at tt (extracted
core), pm_dm is 68.8 degrees at ss_cold and pm_cm 67.9 degrees at ss_hot, and the tail cascode
keeps 0.19 V at ss_cold, where the longer pair needs more source-gate voltage. That larger
source-gate voltage pushed the cascode toward triode and took the tail source down to 0.204 V over
ten samples at ss_cold, against headroom_tail's 0.2 V, so the cascode's bias diode was narrowed
from 34 to 24 um: the tail then keeps 0.234 V and its cascode 0.158 V over the same samples.

Output common mode at the top of the supply
-------------------------------------------

At tt and 1.98 V the lostop bench read 0.504 V with the mixer held (extracted core), against
the 0.40 to 0.50 V window, and 0.441 V at 1.62 V. vcm was 2/13 of vdd plus a share of ibias
through the divider, so it moved by about 58 mV across the supply range, and the locked corners
pair the high supply only with fast devices and low passives, where the two terms cancel. Fix:
vcm is half the gate voltage of an nfet_01v8 diode (w = 6 um, l = 4.5 um) fed from the vcm
mirror at its zero-temperature-coefficient current, about 18 uA once the divider has taken its
3 uA. The diode's gate voltage moves about 3 mV from -40 to 125 C at tt and about 30 mV from
ff to ss, the resistors set only a ratio, and their corner moves the diode current by about
2 %. The held output common mode then reads 0.445 and 0.454 V at tt at 1.62 and 1.98 V, 0.438
to 0.464 V over ten mismatch samples at each of the five corners, and 0.436 to 0.465 V at the
crossings. Its noise at 1 MHz falls from 57 to 33 nV/rtHz (scratch .noise of the bias block at
tt). Because vcm now settles on its own node after the supply ramp, start-up at ss_cold takes
1.42 us instead of 0.98 us.

Crossing figures taken at another supply
----------------------------------------

With the row output_cm_supply in place, make crossings recorded 0.438 V with the mixer held at
ff_cold_rc, where the run at the crossing's own 1.98 V read 0.448 V. A row with its own supply
list runs that list at any corner that signoff sim is given, and the target kept the first
line printed, which came from the 1.62 V run. Fix: the target keeps only the line of the
crossing's own conditions, so a missing line leaves doc/crossings.py without its figure and it
stops.

Switch on-resistance at full trim code
--------------------------------------

The DAC lifts the channel most at code 11111, where the ron bench read 25.12 ohm at ss_hot_rc
(channel at 0.519 V, extracted core) against the row's 25 ohm, while the bench held code
10000. Fix: the bench holds code 11111. With the vcm above, the channel at ss_hot_rc sits at
0.505 V and the switch reads 24.11 ohm. At ss_hot the common mode rose from 0.422 to 0.456 V, so
the switch there went from 21.20 to 23.14 ohm. The switches and lobuf are unchanged, and a
scratch edge deck on the extracted channel read a 58.6 ps rise and a 57.4 ps fall at the switch
gates at ss_cold.

V-I replica stack above its feed's headroom
-------------------------------------------

The first replica stack put a diode-connected replica cascode on the replica's diode, with its top
node as the cascode gate, so that the pair sat at vds = vgs like its replica. The vibias bench
(extracted core) read the cascode gate at 1.52 V at tt and 1.62 V and 1.59 V at ss_cold, so the
feed's pmos left saturation: the pair carried 0.93 mA a side at tt and 1.62 V against 1.45 mA at
1.8 V, and 0.38 mA at ss_cold. The ratio still read 0.4 to 1.8 %, because the replica's current
fell with the pair's, so the ratio row cannot see a starved feed and the bench prints the feed's
vds less vdsat beside it. Cause: the pair's vgs and the cascode's vgs with body effect add up to
1.59 V at ss_cold even at a quarter of the replica's current. Fix: the replica runs below its vgs,
with a resistor from its gate to its drain that carries a second feed's current, which lowers the
stack by 0.35 V. The cascode gate then sits at 1.30 V at ss_cold with 0.20 V of feed margin.

V-I replica cascode at a low vds
--------------------------------

A replica cascoded by a device on the cascode gate line, with the replica's gate taken from that
device's drain, was tried with the cascode gates held at 1.0 to 1.3 V by a scratch source. The
ratio read 4.6 to 5.0 % high at tt and 1.8 V and 11.3 to 11.8 % high at ff_cold (vibias bench,
extracted core). Cause: the replica cascode then ran at 0.3 to 0.5 V of vds while the pair's
cascodes ran at 1.3 to 1.7 V, and at L = 0.15 um DIBL lowers the cascodes' vgs, which put the
pair's drain 36 to 47 mV above the replica's at tt. Fix: the replica cascode is diode-connected, so
it runs near 0.8 V, and it carries three quarters of the replica's current on an eighth of the
cascode's width, which offsets most of the rest. The ratio then reads +0.03, +0.66 and +1.24 % at
tt and 1.62, 1.8 and 1.98 V, and +2.1 % at ff_cold. The replica with a matching cascode that the
note on the V-I current over corners asked for is this stack: the pair now carries 1.46 to 1.54 mA
a side at the five corners.

V-I feed at L = 2 um
--------------------

With the feed's pmos at L = 2 um, the bias block's V-I sink cascode (xcascvi) kept 0.046 V of vds
above vdsat at ss_cold (headroom bench, extracted core), against 0.168 V before and the row's
0.04 V, because the longer diode's vsg sets that cascode's drain. Fix: L = 1 um, which leaves
0.116 V. The pair's current then moves 4.6 % from 1.62 to 1.98 V at tt instead of 3.8 %. Of that,
1.2 % is the ratio and about 1.8 % the bench's ibias source, whose 1 Mohm passes 0.36 uA more at
the higher supply.

Core bench on a false operating point at ss_cold
------------------------------------------------

With Magic's unmerged netlist, the core bench (signoff/eupra_core.toml) at ss_cold read an
output common mode of 0.4734 V and 2662.6 ohm under signoff sim (fast ngspice build), against
0.405 V at vcm. Its operating point had converged without gmin stepping, and a copy of the deck
that prints every node found the same point with ib_ota at -951 V and the OTA's bias diode node
at 0.93 V instead of 1.35 V. The deck that signoff wrote, rerun with ngspice alone on either
build, took gmin stepping and read 0.4105 V and 2671.3 ohm with ib_ota at 0.341 V, and the
merged netlist reads 0.4109 V and 2670.9 ohm under signoff sim. The row core_transresistance passes on either
point, so the core's ss_cold figure of 2663 ohm in the last results came from the false one.
No fix is made yet: the core deck checks neither ib_ota nor the output common mode.

LO buffer inside the core
-------------------------

lobuf was moved into eupra_core, beside the switches and turned so that its outputs met the
switch gates in one channel, and run on Magic's extraction with the fast ngspice build. Three
forms were tried. With lobuf's present sizes and each chain on one side of the axis, the
switch-gate edges read 59.5 to 65.3 ps at tt, 47 ps at ff_cold, and the gates never reached 90 %
of vdd at ss_cold, against 60 ps. With each output stage split in halves on both sides of the
axis, the drive nets ran across the core and the chain stopped switching at tt (lop between
-0.03 and 1.37 V, 17.0 mW). With the input and middle stages doubled and the first form, the
edges read 56.3 and 61.6 ps at tt, 71.2 and 70.6 ps at ss_cold and 45 ps at ff_cold, and the
channel drew 21.3 mW at tt against 20. Cause: the drawn core adds about 40 fF to each of
lobuf's drive and middle nets and 69 fF to each LO line, and lobuf's supply current grows with
every stage made faster. Fix: none yet. The core keeps lop and lon as pins and lobuf stays
schematic; a faster buffer within the power row needs fewer stages or a lower-power V-I stage.

LO line longer on one side
--------------------------

With lobuf's p chain on the left of the axis and its n chain on the right, the channel's gain
bench at tt read an output offset of 14.2 mV with the LO running and no mismatch, against
-0.008 mV with lobuf outside the core. lop ran over the left coupling capacitor to its driver,
so it coupled 2.43 fF to mix_p and 1.52 fF to mix_n, and the port carried a differential LO that
the switches mixed down. Fix: lop and lon run the same span either side of the axis. The
difference fell to 0.05 fF and the offset to 1.45 mV. With lobuf outside the core and each lo
line given a pin on either side of the switches, lop couples 1.745 and 1.715 fF to mix_p and mix_n
and lon 1.907 and 1.882 fF, so the two lines' leakage nearly cancels, and the offset reads
0.094 mV.

Stubs of two rows in one channel
--------------------------------

With lobuf's stages doubled, the core no longer matched its schematic: lop, lon and xota/nb were
joined to vss. A gate stub rising from the switch row and a vss stub falling from lobuf's row
sat at one place in the channel between them, with the vss track below the lo tracks, so the
two met1 wires overlapped. Fix: the script stops on any rising and falling stubs that meet in a
channel, and the lo tracks are the lowest of their channel.

Tall islands and latch-up spacing
---------------------------------

Magic's LU.3 failed on an island of the cmfb pair, the OTA tail and the second stage's sources,
about 40 um wide with 50 to 60 um fingers, because its middle lay more than 15 um from the ring's
taps. Fix: islands of fingers over 28 um are kept under 27.5 um wide, and the script stops on a
wider one.

Input shunts over the centre
----------------------------

The input shunts were drawn over the centre's rows with their vss plate joined by via2 to the vss
tracks below. Magic refused via2 under the MIM (capm.8) and met3 within 1.34 um of it (capm.11).
Fix: the via2 cuts sit on a met3 ledge beside the capacitor, and the plate keeps 1.8 um from the
bus.
V-I transconductance below 25 mS at tt
--------------------------------------

The vi_block bench read 21.70 mS a side at tt on the extracted V-I stage (21.91 mS on its
schematic), with the pair at 1.502 mA a side, against the 25 mS of the architecture's budget.
ss_cold and ff_cold read 25.4 mS. Cause: the regular-vt pair gives 23.7 mS at 1.5 mA and 0.40 V
of vds, and its output conductance of 1.59 mS beside the cascode's source admittance of 26.5 mS
takes 5.6 % of its current. A cascode of 240 um with a replica cascode of 30 um read 21.97 mS,
and a higher pair vds (xr2 shortened to 16 and 12 um) 21.86 and 21.83 mS (schematic, tt). A feed
of 33 and 11 units (xr2 18 um) gave 1.83 mA a side and 25.62 mS, but would cost about 1.2 mW at
tt, where the power row had 0.96 mW left. lvt devices throughout read 24.95 mS, with the pair's
current 4.1 % over its ratio at tt and 1.98 V and 5.5 % over at ff_cold (vibias bench). Fix: an
lvt pair and replica under regular cascodes, and the cascode-gate branch of the feed at 29 units
instead of 27. The extracted stage reads 25.18 mS at tt, 29.26 mS at ss_cold and 30.01 mS at
ff_cold with 1.598 mA a side at tt, the ratio +0.45 and +1.77 % at 1.62 and 1.98 V, and the
feed 0.285 V above vdsat at ss_cold. The channel's gain at tt rose from 28.91 to 29.82 dB and its
power from 19.04 to 19.40 mW (gain bench, extracted core and V-I stage).

V-I output conductance negative at the hot corners
--------------------------------------------------

With the first drawing of the V-I stage the model and linearity benches stopped at ss_hot and
ss_hot_rc, because the model_vi deck read the stage's output admittance at 2.45 GHz with a real
part of -16.2 and -13.6 uS, where the schematic gives +34 to +45 uS at every corner. Cause: the
cascodes' source and drain columns ran full height on met1 side by side, which put 32.5 fF
between cp and dp. A capacitance from a cascode's drain to its source, with the pair's drain
capacitance at that source, gives the drain a conductance of about -omega^2 C_ds C_cp / g_m.
The same deck with the 32.5 fF taken out of the extraction read +40.9 uS at ss_hot. Fix: each
cascode column keeps its met1 over its own strap only, so 15.0 fF remain and the deck reads
+14.3 to +27.1 uS over the five corners. li1 then carries the far half of each column's current,
about 0.9 ohm in the cascode's source and in its drain.

First drawing of the V-I stage and its design rules
---------------------------------------------------

The first GDS of eupra_vi failed KLayout's via2.1a and via2.2 (10 and 35 markers) and Magic's
capm.11 (2 markers). Cause: cut arrays centred in a box whose width is not a multiple of 10 nm
started off the 5 nm grid, and snapping each edge on its own made cuts of 0.195 and 0.205 um. The
vss line beside the decoupling MIMs lay 0.88 um from their capm, and Magic's capm.11 asks for
1.34 um from any met3 that is not joined to the plate at that edge, not the 0.5 um of the kit
notes. Fix: layout/vi.py starts every cut array on the grid, and the vss line runs 1.9 um from
the capm, joined to each lower plate by a bridge.

V-I bias bench on a transient operating point
---------------------------------------------

The first vibias deck that joins the front end and the bias block without the core read the
replica's current from the V-I stage's pins as 177.8 uA at tt and 1.62 V, against 183.4 uA
through the replica itself, and the ratio as +3.58 % instead of +0.03 %. Cause: the drive's IF
loads (1 pF to ground on each output, 20 kohm between them) had no dc path without the core, so
the operating point failed on a singular matrix at if_n and ngspice fell back to a transient
operating point that had not settled. Fix: the deck ties the drive's IF pins to ground, and it
then reads 183.49 uA and +0.032 %, as the channel deck does. The model bench's model_vi deck
leaves the same pins open, and its logs at tt show the same fallback.

Model's V-I deck with the IF pins open
--------------------------------------

benches/model_vi.sp instantiates the port drive for its bias reference, whose IF loads (1 pF to
ground, 20 kohm between the pins) leave if_p and if_n with no dc path. Its logs showed a singular
matrix at if_n and a fall back to a transient operating point at every corner. Fix: 1 Mohm from
each IF pin to ground in that deck. The model bench then read the same figures at tt (cg_db
29.951, agreement 0.11 dB) with no singular matrix.

LO buffer power against the drawn wiring
----------------------------------------

lobuf was resized for the wiring that the trial inside the core extracted, lumped on its nets (lop
and lon 70 fF each, the drive nets 41 fF, the middle nets 36 and 38 fF, the gated nets 14 fF, the
LO pins 68 and 69 fF and the detector's nets), with the aim of edges of at most 57 ps at tt,
ss_cold and ff_cold and at least 1.5 mW less than the 9.67 mW that lobuf takes at tt in the
channel (its own supply in a one-copy transient with the gain bench's drive). The figures come
from a scratch deck of lobuf alone, driven as the channel's port drive drives the LO pins and
loaded by the four switches at 0.45 V (fast ngspice build). With the schematic's own estimates and
the present core's lines in place of these loads, that deck reads 9.35 mW, 52.0 ps rising and
54.9 ps falling at tt and 61.9 and 61.1 ps at ss_cold, about 3 ps slower at ss_cold than the
extracted channel, and lop and lon cross at 0.71 V at tt and 0.30 V at ss_cold.

With the present sizes and the drawn loads, lobuf draws 9.83 mW at tt with 63.5 ps rising and
61.4 ps falling, and the gates cross at 0.13 V. At ss_cold and ss_hot neither gate leaves 0 V. At
ss_cold the second stage's 4 um pull-up lifts middle_p only to 0.91 V, so drive_p never falls
below 1.41 V.

- Attempt 1, the present four stages resized one width at a time from a working point: input gates
  of 12 um (pmos) and 7.6 um (each nmos), second stages of 15.4 and 10 um, drivers of 56.7 and
  17.6 um and outputs of 110 and 24.6 um gave 47.1 and 52.1 ps at tt, 56.0 and 55.6 ps at ss_cold
  and 38.0 ps at ff_cold, crossing at 0.61 V at tt and 0.30 V at ss_cold, for 13.29 mW at tt. The
  channel then drew 23.56 mW at tt against 19.64 mW with the present lobuf (gain bench, extracted
  core, lobuf schematic with the drawn loads as its wire estimates).
- Attempt 2, three stages a phase with a NOR of the LO input and equal first, so that the second
  stage and its wiring go (input pmos 22.7 um under a 40 um pmos held on by equal, input nmos
  9.5 um, drivers of 48 and 22.5 um, outputs of 100 and 24 um): 48.3 and 53.3 ps at tt, 57.3 and
  57.2 ps at ss_cold, crossing at 0.75 V at tt and 0.10 V at ss_cold, for 12.06 mW. The channel
  drew 22.34 mW at tt.
- Attempt 3, two stages a phase with the NAND straight into the output stage: 9.69 mW at tt, but
  64.5 ps rising at ss_cold and the gates crossing at 1.35 V at tt and 1.48 V at ff_cold, where
  they overlap. With the crossing brought down to 0.54 V (NAND of 90 and 24 um, outputs of 110 and
  50 um) it took 11.87 mW at tt and still 60.2 ps at ss_cold, and the LO pins drew 1.79 mW from
  the bench's sources against 0.35 mW.

Cause: the output stage alone is above the aim. Driven by ideal gate edges of 10 ps, it needs a
97 um pull-up and a 22 um pull-down for 56.8 and 54.4 ps at ss_cold, and then draws 6.09 mW at tt,
against the 4.61 mW that the switch gates and the 70 fF lines take by themselves. Its gates take
256 fC an edge and the drive wiring another 74 fC, which is 2.91 mW more at tt. These 9.0 mW come
before any predriver, against the 8.2 mW aimed at. Sharing charge between lop and lon in a window
with both output stages off does not lower it: with ideal timing and a transmission gate of 24 and
24 um for 15 ps, the output stages drew 5.29 mW at tt but the sharing gates, toggling twice a
cycle, and the output gates took 3.68 mW, 8.96 mW in all, and the rise at ss_cold grew to 72 ps.
Fix: none in lobuf. It keeps its present sizes and stays outside the core, where it holds its
edges with the present lines. Edges of 57 ps with the drawn wiring cost about 12 mW of lobuf at tt
and put the channel above 22 mW, so lobuf can move into the core only with less charge on the LO
lines or power recovered elsewhere in the channel.
