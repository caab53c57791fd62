* helical transformer tank, lumped model of "An equivalent lumped circuit
* model for on-chip helical transformers" (Section 2, Fig. 1b)

* values start from the paper's T2 device (Table I). per winding, the series
* resistance was multiplied and the eddy-loop resistances (re, rs) divided by
* one factor, 0.2576 for the drain and 0.5140 for the gate, chosen for Q = 10.0
* at 2.4 GHz with the other winding open. c1, c2 and c0 are the T2 values
* times 0.45, which sets both self-resonances near 9.8 GHz. the loop
* resistances move against the series one because the T2 loops sit near their
* loss peak at 2.4 GHz, where scaling them down with r2 never reaches Q = 10.

.subckt xfmr d g vdd

* drain winding, outer
l1 d drain_series 4.400n
r1 drain_series vdd 2.374
c1 d vdd 45.58f

* drain eddy loop
* each loop closes through vdd only to give ngspice a dc path. a single
* shared node carries no loop current.
le1 vdd drain_loop 1n
re1 drain_loop vdd 96.41
rs1 drain_loop drain_skin 134.6
ls1 drain_skin vdd 2.590n
k1 l1 le1 0.500

* gate winding, inner
l2 g gate_series 6.267n
r2 gate_series vdd 5.181
c2 g vdd 26.76f

* gate eddy loop
le2 vdd gate_loop 1n
re2 gate_loop vdd 287.6
rs2 gate_loop gate_skin 111.2
ls2 gate_skin vdd 2.375n
k2 l2 le2 0.497

* dots at d and g, in phase
k0 l1 l2 0.517

* interwinding coupling branch
* l0 is a tenth of the T2 value. with 0.64 nH the branch rang at 47 GHz and
* held the simulator's step near 1 ps; with 64 pH the port Q and
* self-resonance move by under 0.1 %
c0 d coupling_cap 18.14f
l0 coupling_cap coupling_ind 64p
r0 coupling_ind g 12.52

.ends
