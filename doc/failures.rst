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
enabled, now reaches its operating point only through ngspice's transient
fallback, which signoff notes. The pull-up's middle node is held only by two
weakly conducting devices there. Its figure moved from 185.6 to 185.2 MHz/V.
