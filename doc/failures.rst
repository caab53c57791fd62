Design failures
===============

Each failure below was met in simulation. The run that showed it, its cause and the fix are given.

Start-up injector left partly on
--------------------------------

The pair transconductance spread over the mismatch run was 10 % a sigma, and one of 30 samples read
10.09 mS (``signoff sim signoff/tinstart.toml bias --corner tt_1p20V_27C``). The bias row needs
6 to 10 mS in every sample.

The cause was the start-up circuit of the beta multiplier. Its sensor device was too small against its
pull-up, so the sensor node sat at 0.53 V in steady state and the injector kept sinking 8.9 uA from the
pmos gate line. That current adds to the reference and moves with every threshold offset in the
start-up path. Runs with mismatch switched off block by block showed the reference as the main source
(9 % a sigma of tail current with it, 1.8 % without).

Three changes were tried in turn, each with a full mismatch run at tt.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - result
   * - 1
     - larger mirror input device, unit device of the beta multiplier four times larger
     - sigma still 9 %, typical gm 11 mS
   * - 2
     - beta multiplier ratio of 8, unit 32u and wide device 256u
     - sigma 17 %, the injector still on
   * - 3
     - sensor a quarter of the unit device, pull-up weakened to a fraction of a microampere
     - injector at 0.1 nA, sigma 4 %, typical gm 6.33 mS

The set resistor was then lengthened from the value of attempt 3 to 19 um and 20 um to centre the
typical value. With 20 um the run gives 7.95 mS typical and 7.29 to 8.75 mS over 30 samples
(sigma 0.31 mS), and 6.35 mS at ss and 9.42 mS at ff.

Full-on operating point does not converge
-----------------------------------------

The band bench with enable held high from the start spent more than 11 minutes in ngspice's
transient operating point after gmin and source stepping failed, and was stopped. A point with the
oscillator's loop closed and the reference's start-up active has no well-conditioned solution.
The benches that start from a settled bias (band, codes, tune, pushing) now raise enable at 1 ns, so
the operating point is the power-down one, and the kick is applied at 2 ns. The reference and tail
settle within about 40 ns, well before the measurement window at the end of each run.

Fine tuning turned over at fast corner
--------------------------------------

With the varactor gates held at vdd through a coupling capacitor of about 0.24 pF on 96 um
varactors, the tune bench at ff, 1.32 V, 85 C gave a frequency that rose with vtune up to
0.99 V and fell by 2.8 MHz (code 0) and 0.6 MHz (code 7) from there to 1.32 V. The fine range was
79 MHz at code 0 and 49 MHz at code 7, against 80 MHz, and the peak varactor gate-bulk voltage was
1.54 V against the 1.5 V oxide rule (``signoff sim signoff/tinstart.toml tune --corner ff_1p32V_85C``).

The cause is the gate swing. At vtune = vdd the mean gate-bulk voltage is 0 and a gate swing of
about 0.4 V reaches into inversion, where the capacitance rises again. At vtune 0 the same swing
adds to 1.32 V of dc on the oxide. A level below vdd cannot help, because the vtune range itself
follows vdd, so a fixed gate level at or below 1.08 V puts the minimum inside the range at 1.32 V.
The fix keeps the gates at vdd and lowers the coupling ratio to 0.7 of the varactor's least
capacitance, with a varactor four times larger to restore the range. The fixed capacitance was
reduced to hold the band.

After the change, and before the pair change below, the tune bench reads, over vtune 0 to vdd, a least step of 10.6 MHz and a least
range of 111 MHz at tt, 8.1 MHz and 113 MHz at ss, and 4.5 MHz and 98 MHz at ff, with a peak
gate-bulk voltage of 1.45 V at ff (``signoff sim signoff/tinstart.toml tune --corner NAME`` at
each corner).

Differential kick from the bank switches
----------------------------------------

The wake-up bench with no seed at all still started from a 0.7 uV differential step at the enable
edge (``make review-seeds``). The bank switches had four fingers, so one end had three diffusion
regions and the other two, and the unequal junctions turned the common-mode step of the drains
into a differential one. The switches now have three fingers, with equal junctions at both ends.

Pair oxide over 1.5 V at fast corner
------------------------------------

The band bench at ff, 1.32 V, 85 C, code 0 gave peak gate-source and gate-drain voltages of
1.62 V and 1.60 V on the pair, against the 1.5 V oxide rule for sg13_lv devices, with a tail of
2.0 mA and a swing of 1.73 V (``signoff sim signoff/tinstart.toml band --corner ff_1p32V_85C``).
The swing is current-limited, so it follows the tail current, and the constant-gm reference sets
the tail current from the pair's transconductance at start-up bias, which must stay within 6 to
10 mS.

The pair was made twice as wide (96 um), so that the same transconductance is reached at a lower
current density, and the tail mirror ratio was lowered from 7 to 4.67. The set resistor was
shortened from 20 um to 19.2 um to keep the transconductance at ss above 6 mS (6.32 mS). The wider
pair adds drain capacitance, so the fixed capacitor was halved. The band bench then reads 1.31 V
and 1.30 V at ff, with 1.51 mA of tail, and 573 mV of swing at ss, code 7.

Stale device copy in the phase-noise bench
------------------------------------------

The open-loop copy in the phase-noise bench loads its gate windings with copies of the pair
devices, and those copies kept the first-cut width of 48 um after the pair was widened to 96 um.
Both whole runs of ``.ci/run`` measured phase noise with that mismatch (-116.6 dBc/Hz at tt). The
copies now have the pair's size, with a comment that ties them to core.sp, and the bench reads
-116.9, -115.6 and -117.2 dBc/Hz at tt, ss and ff
(``signoff sim signoff/tinstart.toml phase_noise --corner NAME``).

RF model card on multi-finger instances
---------------------------------------

With rfmode=1 on the varactor as one instance of 100 fingers, the band bench
at ff gave 2.95 GHz at code 0 and 2.42 GHz at code 7, 10 % above the schematic
without the RF card, and the open-loop tank resistance fell by 38 %
(``signoff sim signoff/tinstart.toml band --corner ff_1p32V_85C``, and an ac
run of the open-loop tank). The kit's RF card gives every instance a bulk and
well network of about 600 ohm that does not scale with the finger count, and
the varactor's accumulation charge flows through it: a 400u/0.5u varactor
read 260 fF with a Q of 2.3 at 2.4 GHz, against 2.3 pF at 1 MHz. The pair as
one instance of 24 fingers lost 11 % of the tank resistance to the same
network and to a gate resistance of 40 ohm per instance.

Magic extracts one device per finger, so the extracted core has these
networks per finger. The RF devices are now written one instance per finger,
which gives the varactor a finger Q of 4 to 24 and costs the pair about 5 %.
Because every RF instance adds simulation time, the fingers were made few and
wide (pair 4 x 18u a side, switches one finger, varactor 10 x 20u/0.5u a
side).

Simulation step held near 1 ps
------------------------------

The band bench at tt, code 0 ran at a mean step of 1.0 ps in steady
oscillation, 330 points a cycle, before any RF device was added. The coupling
branch of the transformer model (18 fF, 0.64 nH, 12.5 ohm) rang at 47 GHz with
a Q of 15, and the truncation-error control resolved it. With the branch
inductance at 64 pH the port Q and self-resonance move by under 0.1 % (tank
bench) and the step grew to 1.7 ps at reltol 1e-4. The RF devices' internal
nodes keep it there, so the sign-off options are now trapezoidal integration,
reltol 1e-3, trtol 50 and the KLU solver, which hold the step near the 5 ps
maximum (doc/design_review.rst, third review, case 8). Gear integration at that
step read the frequencies up to 0.26 % low.

A first try with trtol 1000 stopped every wake-up run at its first time point
with 'timestep too small' at xdut.dp; trtol 50 does not.

Reference mismatch from the length error
----------------------------------------

After the supply fix, the mismatch run at ss still read 5.70 to 7.03 mS with
sigma 0.32 mS, and the reference current alone had a sigma of 7.6 %
(``signoff sim`` of a copy of the bias bench that also reads the reference
current, 30 samples at ss_1p08V_m40C). The kit's mismatch model draws a length
error of 2 nm once per instance, which at l=0.13u moves the threshold by
millivolts, and the beta multiplier's unit and wide devices were one instance
each. Split into 8 and 16 instances, as they are drawn, the sigma fell to
0.23 mS and every sample holds 6.2 mS or more.

Mirror ratio from unequal fingers
---------------------------------

With the tail at 7 fingers of 8u/2u against a mirror input of 6 fingers of
2u/2u, the tail current at ss was 0.82 mA instead of 0.67 mA, and the pair's
gm left the centre of its window (bias bench at the three corners). Narrow
fingers have another threshold, so the tail, the mirror input and the buffer
sinks now share one finger of 4u/2u.

Slow reference with long pmos devices
-------------------------------------

With the reference's pmos devices at l=2u, the wake-up at ff needed 153 ns to
come within 1 MHz of its final frequency (on_frequency row, limit 200 ns), and
the amplitude rose by 7 % after the kick ended. The reference current settled
with a time constant near 35 ns, because its gate line carried 4.5 pF
(``signoff sim signoff/tinstart.toml wakeup --corner ff_1p32V_85C`` with the
bias nodes saved). Back at l=1u the gate line carries a quarter of that, and
the same run reads 43.6 ns, with a wake-up of 15.0 ns.

Fine range short at fast corner
-------------------------------

With 8 varactor fingers a side and an 18u coupling capacitor, the tune bench
at ff read a fine range of 76.5 MHz at code 7, against 80 MHz. Ten fingers and
a 20.5u coupling capacitor gave 110.8 MHz, and the coupling ratio at vtune 0
fell, so the peak gate-bulk voltage at ff stayed at 1.45 V.

Varactor oxide at fast, cold, high supply
-----------------------------------------

The crossing runs then read a peak varactor gate-bulk voltage of 1.496 V at
ff, 1.32 V, -40 C, 4 mV under the 1.5 V rule (band bench through the kick at
vtune 0, scratch configuration with the crossing corners). A smaller coupling
capacitor alone (19.5u) gained only 4 mV, because the tank's Q and so the swing
rose with it. A longer varactor finger (0.65u) lowered the coupling ratio but
broke the layout's via and diffusion spacing, so the varactor got twelve
fingers of 20u/0.5u a side with the 19.5u capacitor: 1.475 V there, a fine
range of 104 MHz at ff, code 7, and the case is a row of signoff/crossings.toml.

Bias bench failures under the RF card
-------------------------------------

Started from power-down, 9 of 60 mismatch samples of the bias bench at ss
stopped with 'timestep too small' at xcore.tail or iref during the kick, with
the first RF devices in the core. The cause was not isolated. With the
circuit as it is now, the 90 samples at tt, ss and ff all run
(``signoff sim signoff/tinstart.toml bias --samples 30`` at each corner).

Envelope model with no operating point
--------------------------------------

The first build of the envelope model stopped every run at its operating
point with NaN on its outputs (tb/model_envelope.sp at tt, by hand). The smooth
step of en divided by the supply voltage, which is zero at the solver's first
guess. The step now has a fixed width of 50 mV.

Tail shape with too slow a second step
--------------------------------------

The first tail shape in the model bench was the pre-charge plus three equal lags
for the reference and bypass step, with the overshoot as a lag on that step.
Fitted to the bias blocks alone it left 3 to 4 % rms error, because the bypass
step arrives after some 10 ns and rises within 3 ns, which three lags cannot
give. A tanh step at a fitted delay, with the overshoot decaying from it, fits
within 0.6 to 1.9 % at tt, ss and ff, and the model's wake-up comes within
2.1 % of the transistors' at every corner.

Held-current run stopping at the slow corner
--------------------------------------------

The model bench's core run at 0.7 times the settled tail current stopped at
0.27 ps with 'timestep too small' at ss (``signoff sim signoff/tinstart.toml
model``), where the same deck at the settled current ran. Every held run now
starts from the settled current's operating point and steps its current at
0.5 ns, before the seed at 2 ns.

Fit failing on the replica fault
--------------------------------

Under the replica fault the kick bench's post script stopped at ss with a
domain error, because a simplex step overflowed exp() in the tail shape. The
fault was caught, but by a crash. An overflowing step now counts as a poor
point, and the bench prints a rise time of 21.7 ns there against the 8 ns row.

Reference start-up node driven below ground
-------------------------------------------

The reliability run at ff (``make stress``, schematic core) found the gate of
the reference's injector at -0.36 V just after each enable edge, which put
1.66 V across its gate and drain, over the 1.5 V rule and the kit's 1.6 V. The
weak pull-up of that node was a long pmos switched at its gate, and the
channel charge it took when it turned on was drawn partly from the node. It is
now switched at its drain by a short device, with the long device always on,
and the node stays above -0.02 V. The charge held by the long device now lifts
the node at each edge, so the reference starts some 5 ns sooner at tt and the
tail's overshoot at ss is smaller (kick bench, tail against time). The wake-up
fell from 22.5, 37.6 and 15.6 ns to 14.9, 21.3 and 13.7 ns at tt, ss and ff
(whole runs of .ci/run before and after). The pushing bench, which starts
enabled, then reached its operating point only through ngspice's transient
fallback, which signoff noted. The pull-up's middle node is held only by two
weakly conducting devices there. Its figure moved from 185.6 to 185.2 MHz/V.

Band lost to the RF devices' rings
----------------------------------

The first cut of the core with the pair, the switches and the varactors drawn as the kit's RF
devices lowered code 0 by 60 to 65 MHz (band bench at ff, 2.597 GHz against 2.657 GHz), which
left the crossing row at ff, 1.32 V, 85 C with wcs passives under 2.54 GHz. Magic extracts the
gate rings' capacitance to the guard rings and strips (about 100 fF more on each varactor gate,
20 fF on each pair gate), and the first cut also carried Metal3 and Metal4 over the whole of
every pair source beside the drains. The outer sources now carry those layers only over their
last 4 um, the gate exits stack only at the contact rows, and the varactor gates are fed from
one bus, which won back 18 MHz. The rest came back with the varactor network below.

Phase-noise deck stopped with the tail's return resistor
--------------------------------------------------------

Once the top carried the tail's return as a resistor on the core's vss, the phase-noise deck
stopped at ss with 'timestep too small' on that node at 0.18 ps, in the first step of its
transient, on the sparse solver that .noise needs. The open-loop copy's core now returns to
ground directly (0.5 mV at its operating point), the running oscillator keeps the top's
return, and the deck's transient runs on gear, which reads -115.48 against -115.49 dBc/Hz at tt.

Kit LVS deck with an empty schematic
------------------------------------

The kit's KLayout LVS deck, run on the drawn core to check that it reads the RF devices as
such, reported 'Netlists don't match' with an empty schematic. Its reader builds devices from
element lines only, not from subcircuit calls, and it reads a bent rppd one width longer than
the kit's generator draws it. The run outside CI converts a copy of spice/core.sp to CDL device
lines with the deck's resistor lengths, and passes with --ignore_top_ports_mismatch, because
the generators' own pin labels become top-level pins.

Power-down gate stack
---------------------

Swapping the power-down NAND's stack, so that the input that falls last sits next to awake,
moved the stress of xsdn1 instead of removing it. awake rising under the upper device's gate
lifted sdly_bb about 90 mV above vdd, and xsdn1 read 1.409 V gate-bulk (kick bench at ff).
sdly_bb's inverter is now twice the size of the others, which holds the lift to 50 mV and the
device to 1.370 V.

Ringing in the kick bench
-------------------------

With the bias nodes saved, the kick bench at ff read 1.40 to 1.41 V of device stress on the
power-down gate. The logic nodes alternated in sign on every 50 ps step after each edge
(sdly_bb -0.083, +0.056, -0.035 V), which is trapezoidal ringing at the bench's maximum step
with trtol 50, not the circuit. Runs at 10 and 5 ps showed none of it but took 27 and 47 s and
moved the model's fitted tail shape to another minimum with the same rise. The bench now runs
gear at its 50 ps step, which reads the 5 ps peaks within 5 mV in 7 s.

Stress table on the extracted core
----------------------------------

The stress bench could not stay a plain deck once it ran the extracted core. Its save list must
name every device terminal, the extracted core's unlabelled nets take their names from the
layout's coordinates, ngspice's save takes no wildcards, and 'save all' writes every PSP
instance's internal nodes (about 300 MB). The bench is now a command that writes its save list
from the netlist it simulates. The extractor also lists drain and source in either order, so a
group's drain-bulk figure is taken as the larger of the two junctions.

Varactor gate drop
------------------

The varactor's gate-bulk voltage was raised off the 1.5 V rule by taking the gates below vdd at
low vtune. The first versions failed as follows, each on the band or tune bench at ff or at
ff, 1.32 V, -40 C.

- Both gates to one node held 0.1 V below vdd by a resistor and a sink. The node is common
  mode for the two gates, so a vtune step settled through three times the resistance
  (tune_settle 43.6 ns at ff on the schematic core, limit 50). Each gate now has its own sink.
- A drop at every vtune flattened the fine slope at ff from 11.1 to 3.1 MHz, because at
  vtune = vdd the gate then reached -0.25 V against the bulk, where the capacitance at ff, 85 C
  starts to rise again. A pmos on vtune now opens the path as vtune rises.
- A capacitor of 150 fF from each gate to sleep gave the drop at once, but cut the fine range at
  ff by 17 %.
- The off sinks leaked 80 nA at ff, 85 C in power-down (sleep 1.548 uA against 1.465 uA). A
  pmos switch on sleep now opens the path.
- With the pmos's well on the gate net, the switch read 1.56 V gate-bulk at code 7 and
  vtune = vdd in the stress runs. The pmos now sit in a vdd well.
- 2.5 kohm gate resistors put the drop in place sooner but cost 13.5 mV of core_swing at ss,
  because the resistor shunts the gate, whose swing is about 0.3 of the drain's. The resistors
  stay at 5 kohm.
- 18 % more varactor branch gave 98.4 MHz of fine range at ff but took core_swing at ss to
  441.6 mV. The varactor branch grew by 6 % only (87.5 MHz and 466.3 mV).

Pushing attempt 1
-----------------

The varactor gates were held, through their resistors, at a level of about 1 V that barely
moves with vdd: a pmos follower over an nmos diode, both fed from a copy of the tail current,
cut in power-down. Source and drain stayed on vtune. On the schematic core of the third landing
pushing fell from 189.6 to 29.3 MHz/V at tt, but the tuning curve turned over wherever vtune
passed the level by more than the onset of inversion (about 0.35 V at tt and 0.2 V at ff,
85 C): the least fine step read -1.07 MHz at tt and -115 MHz at ff, and the fine range at ff
-17.6 MHz. A 2.4 GHz C-V of one finger shows a flat minimum from -0.3 to +0.3 V and the
inversion rise from -0.2 to -0.45 V over the corners, which the gate swing does not move. Not
kept.

Pushing attempt 2
-----------------

The same level, with the varactor's source and drain on vss and only the well on vtune, so that
the channel cannot invert and the capacitance falls through deep depletion at every corner. On
the schematic core of the third landing it read 30.1 MHz/V at tt with the fine range (113.3,
118.0 and 89.9 MHz) and slope held at tt, ss and ff. Built again on the redrawn core's
schematic, it read 26.7 MHz/V, but with today's bias the level is 0.79, 0.92 and 0.67 V at tt,
ss and ff, 85 C, and at 0.67 V the varactor's capacitance swing is about half, so the fine range
at ff fell to 65 MHz (row 80 MHz). A coupling capacitor of twice the area restored 108.5 MHz, but
raised the gain from the level to the frequency to 86.8 MHz/V, and the level carries the
reference's noise through vtail (40 nV/sqrt(Hz) at 1 MHz): the FM sideband alone is -112.2 dBc/Hz
and the phase noise about -110.5 dBc/Hz at tt, against -115.5. A level on vtail itself holds the
corners better but carries 58 nV/sqrt(Hz), -108.3 dBc/Hz of FM alone. A level both near 1 V and
quiet needs a switched RC filter (about 2000 um2 and a one-shot), which was not built. Not kept.
It also separates the varactor's source and drain from its bulk, where the specification
describes them tied.

Pushing attempt 3
-----------------

As attempt 2 with the nmos diode under the follower replaced by 26 kohm of rppd, so that the
follower's source-gate voltage and the resistor's drop move in opposite directions over process
and the level stays within 0.95 to 1.03 V at every corner. The fine range and slope held (116.6,
109.4 and 104.6 MHz), but the tail current rises with vdd and the resistor passes that on: the
level moved by 0.22 V/V and pushing read 44.5 MHz/V at tt, over the 40 MHz/V figure. Not kept.

The drop network that was kept for the varactor's oxide (above) lowers pushing from 185.2 to
118.4 MHz/V at tt, because the drop follows vtail rather than vdd at low vtune.

Tail overshoot at fast, cold corner
-----------------------------------

With a second wake-up at code 0 and vtune = vdd in the band bench, the pair's drain-source
peak read 1.489 V at ff, 1.32 V, -40 C (the rule is 1.5 V), and its gate-source 1.447 V. The
tail current overshot its settled value by 59 % about 8 ns after the enable edge (kick bench at
that corner, 1.90 against 1.20 mA), and the swing by 35 %. The reference's start-up injector,
driven by a sense node that rises to 1.08 V there, pulled the pmos gate line 0.14 V below its
settled level before the sensor turned it off, and every mirror of the reference overshot with
it. Variants run on the kick, band and wake-up benches:

.. list-table::
   :header-rows: 1

   * - injector
     - tail overshoot, ff, -40 C
     - pair drain-source (V)
     - wake-up tt, ss, ff (ns)
   * - 0.5u/0.5u (before)
     - 59 %
     - 1.489
     - 15.5, 19.7, 14.0
   * - 0.5u/1u
     - 47 %
     - 1.435
     - 17.9, 18.4, 20.9
   * - 0.5u/1.5u
     - not run
     - 1.383
     - 29.0, 19.2, 28.1
   * - 0.5u/0.5u with 10 kohm at its source
     - 34 %
     - 1.338
     - 30.9, 42.5, 25.2
   * - 0.5u/0.5u with 5 kohm at its source (kept)
     - not run
     - 1.398
     - 18.8, 18.5, 19.7

The injector now has 5 kohm at its source. The reference settles more slowly, so the wake-up
rose by 3.3 ns at tt and 5.7 ns at ff in these runs. The whole run of commit f7eeba6 reads
19.3, 19.1 and 20.2 ns at tt, ss and ff, with the model within 7.7 % of the transistors.

One bias mismatch run at ss before this change read one sample at 8.07 mS where the other 29 lay
between 6.30 and 7.14 mS (a worktree with the varactor network's four new devices). After the
change the same run reads 6.33 to 7.11 mS. The cause of the outlier was not isolated.
