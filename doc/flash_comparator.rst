Flash comparator
================

The flash comparator is one of the 63 comparators of the converter's shared
6-bit flash. It is a StrongARM latch with no preamplifier, after section III.A
of "A Design of 44.1 fJ/Conv-Step 12-Bit 80 MS/s Time Interleaved Hybrid Type
SAR ADC With Redundancy Capacitor and On-Chip Time-Skew Calibration". Two input
pairs share a clocked tail: the signal pair (vip, vin) and the reference pair
(vrp, vrn) sum their drain currents on each side, so the latch compares
vip - vin with vrp - vrn. Comparator k of the bank takes vrp = 0.6 V + k x 6.25 mV
and vrn = 0.6 V - k x 6.25 mV.

Isolation devices sit between the input-pair drains (the summing nodes s1 and
s2) and the latch, so the summing nodes float during reset instead of being
precharged to VDD. The latch is a cross-coupled NMOS and PMOS pair with PMOS
reset devices on its outputs (o1, o2) and on its NMOS sources (l1, l2). A MOS
capacitor on each latch source holds the charge that the summing nodes take
when the isolation devices open. The block contains its own clock buffer (two
inverters) and an output inverter on each latch output.

The tail is a long, narrow NMOS driven by the buffered clock. It works in
triode as a resistor, so the common source node rises until the input devices
carry the current it allows, and the input devices integrate in moderate
inversion instead of at the gm/ID near 5 of a hard tail switch.

The offset trim has a sign bit and six magnitude bits. On each side and for
each bit, a switch driven by the magnitude bit joins the summing node to a
current device whose gate is driven by the sign (side 1) or its complement
(side 2), and the current device ends on the common source node.

.. note::
   The description above is of the first cut, whose figures fill the rest of
   this datasheet. Its trim gives no usable step (design review, case S2), its
   inputs kick by up to 43 mV through 1 kOhm (case K1), and the integrated
   charge is well below what the noise row needs (case S3). The second cut
   (section Second cut) replaces the input stage, the tail and the trim, and
   it is the drawn design: its schematic and layout are in the repository,
   and its layout is DRC and LVS clean.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - comparator clock, evaluate while high
   * - vip, vin
     - input
     - signal pair
   * - vrp, vrn
     - input
     - reference pair from the ladder
   * - trim_sign, trim5 to trim0
     - input
     - trim code, static digital levels (trim_sign high adds current to side 1).
       A decision must wait at least 4 clock periods after a code change before
       it shows the new code's threshold to within 0.5 mV. From the zero code to
       codes +-16 and +-40 at tap 0, the threshold stays within 0.5 mV of its
       settled value from period 4 on at tt, ss and ff, and within 0.2 mV from
       period 16 at tt (code +40), 17 at ss (code -40) and 12 at ff (code +40)
       (section Code-change wait).
   * - outp, outn
     - output
     - buffered decisions, both low during reset. outp goes high when
       vip - vin exceeds vrp - vrn.
   * - vdd, vss
     - supply
     -

Operating point
---------------

The supply is 1.2 V (1.08 V at ss and 1.32 V at ff), the clock runs at 80 MHz
with 50 % duty, the inputs sit about a common mode of 0.6 V, and each output
drives 10 fF. The limits are those of ``signoff/flash_comparator.limits.toml``.

For the offset figures, vip, vin, vrp and vrn are driven from ideal sources,
with no source impedance. The kickback row and the hot bench drive each of
them through 1 kOhm.

Second cut
----------

The second cut keeps the first cut's StrongARM latch, input quads, isolation
devices, clock buffer and output buffers, and changes the input stage, the tail
and the trim. Its schematic is ``cells/flash_comparator.spice``, generated from
``designs/flash_comparator.toml``, and its layout is DRC and LVS clean. It
meets the trim rows at every corner and tap, and it decides at ff, 1.32 V and
125 C (section Hot bench). With vip, vin, vrp and vrn driven from ideal
sources (section Operating point), its settled residual offset lies within
+-1.5 mV at 3 sigma at tt and ff, taps 0 and 31, and at ss, tap 0, and just
past it at ss, tap 31 (-1.57 mV); the offset bench also refuses a few runs,
so the row is not met (section Offset bench). These offset figures do not
cover a drive of 1 kOhm per pin, the kickback row's source: no offset run of
this circuit was made with that drive. It misses the decision-time, energy,
noise and kickback rows (section Second-cut design record).

Weak PMOS devices (three fingers of 0.15 um by 0.5 um) precharge the summing
nodes to VDD during reset, so the input devices start each evaluation in
saturation and the isolation devices open onto nodes at the same level instead
of onto nodes near 0 V (case K1). The precharge is kept weak because its
current sets how fast the summing nodes rise while the winning side's input
device is still in triode. It must still settle within the reset phase at ss:
with one finger, the difference s1 - s2 at the end of reset at ss, tap 0
depended on the previous decision by 6.4 mV on the extracted layout, and with
three fingers by 0.6 mV.

The tail is an NMOS of three fingers of 0.5 um by 0.5 um with its gate at VDD,
switched at its source by two series switches. One is driven by a slow
inverter from the clock, so that the tail turns on over about 0.2 ns. The
other is driven by a NOR of the two outputs and stops the tail once a decision
is out. Without the stop, the summing nodes and the common source node ran down
to 0 V in every evaluation with the input devices in triode.

The trim is a current DAC of 63 identical units (0.3 um by 0.75 um), 2^k units
for magnitude bit k. Each bit switches the drains of its units onto the DAC
node, so the unit gates and sources stay still when the code changes. The sign
switches join the DAC node to the source of one of two cascodes (2 um by 1 um),
and a keep-alive unit on each cascode source keeps both cascodes conducting at
every code. Each cascode drain reaches its summing node through a PMOS pass
device (0.5 um by 0.13 um, gate vp, n-well at VDD). The DAC current therefore
flows all the period, in reset from the precharged summing node and in
evaluation until that node falls to about vp plus a PMOS threshold, where the
pass device cuts off. An NMOS follower on each cascode drain (2 um by 1 um)
takes its gate from vc, the cascodes' gate, and then holds the drain near the
cascode's source, so the DAC nodes do not follow the summing node down, and
each decision starts from the same DAC state. The held drain lies less than a
PMOS threshold above vp, which a long pass diode (0.15 um by 2.5 um, four
copies) sets, so when the latch has pulled a summing node low and the tail has
stopped, the pass device conducts only subthreshold current from the drain
into it. At tap 0, at the end of an evaluation 25 mV above the threshold, the
held drains lie at 0.62 and 0.63 V at tt, 0.63 and 0.62 V at ss, 0.55 and
0.59 V at ff and -40 C and 0.60 and 0.61 V at ff, 1.32 V and 125 C, with vp at
0.26, 0.26, 0.27 and 0.32 V; at ff, 1.32 V, 125 C the two summing nodes rise
from 0.123 to 0.135 V between the decision and the end of the evaluation. A
single pass device at the higher held drain, that vp and that summing-node
level conducts 20 nA at tt, 43 nA at ss, 2.5 nA at ff and -40 C and 0.12 uA
at ff and 125 C. These figures come from runs of the hot bench's deck at tap
0 with the internal nets printed, on the extraction of the tree of commit
c6a13a2, and from operating points of one pass device at each corner (study
runs, not committed); the hot bench (section Hot bench) checks the decisions
at ff, 1.32 V and 125 C.

The unit current follows the input devices over the corners. Four
transmission gates in series, of long devices (NMOS 0.15 um and PMOS 0.5 um
wide, 10 um long), divide vrp - vrn, and their midpoint drives the gate of a
replica of an input device (0.15 um by 0.26 um, degenerated by a diode of 0.15 um by 3 um).
A PMOS mirror (0.3 um by 2 um) copies the replica's current four times into a
stack of three diodes (vh, vc and vb), whose vc drives the cascode and follower
gates and vb the unit gates, and four times into the diode of the pass gate
(vp). MOS capacitors of 5 um by 1.5 um hold the four bias nodes.

Second-cut sizing
~~~~~~~~~~~~~~~~~

The tail current and the input devices' gm/ID were worked with the gm/ID
tables (``dahgm.lut.Table.look_up_bias`` and ``look_up`` at the swept widths
0.5 um and 1 um). At tap 31 one device per side conducts and carries half the
tail current. The first sizing had a tail of one finger, the drawn design has
three.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail fingers
     - Tail current (VGS = VDD, VDS 0.3 V)
     - ID/W of a conducting input device
     - gm/ID
     - Charge per side for 540 uV
   * - tt, 27 C
     - 1 / 3
     - 70.9 / 212.7 uA
     - 8.86 / 26.59 uA/um
     - 12.0 / 7.8
     - 15.1 / 23.9 fC
   * - ss, 125 C
     - 1 / 3
     - 37.9 / 113.8 uA
     - 4.74 / 14.23 uA/um
     - 12.0 / 8.1
     - 20.3 / 31.0 fC
   * - ff, -40 C
     - 1 / 3
     - 110.6 / 331.9 uA
     - 13.83 / 41.48 uA/um
     - 11.8 / 7.4
     - 11.8 / 19.3 fC

The charge follows from 16 k T gamma / ((gm/ID) Q_int) with the tables' gamma
(0.78 to 0.84). Neither sizing reaches the gm/ID of 15 that the noise row
needs at ss, tap 31. The first sizing decided too slowly at ss on the extracted
layout (4.88 ns at tap 0, and near the threshold no decision within the
evaluation phase, so the trim and noise benches gave no figure there), and the
drawn design trades gm/ID for speed. The trial ``wide_inputs`` below, with
input devices of 8 um, reaches a gm/ID of about 15 with the first sizing's
tail.

Design trials
~~~~~~~~~~~~~

``benches/flash_comparator/trials.py`` writes the second cut's schematic with
some sizes changed (``trials.json``) and runs three clock periods at each
corner and tap with every input through 1 kOhm and 1 mV above the nominal
threshold. It prints the decision time at ss, the energy per period at ff and
the largest pin deviation. With ``--cell`` and ``--scale`` it runs the same
measurement on an extracted netlist with some device widths multiplied and the
wiring left as extracted. Each trial below is one line of the run
``.venv/bin/python benches/flash_comparator/trials.py --jobs 1`` on
``trials.json`` as committed. The script writes the second cut with its
earlier trim DAC (units switched at their sources, the DAC current dumped to
VDD in reset, a PMOS bias stack), so the trial ``second_cut`` is the drawn
design but for the trim DAC and its bias.

.. list-table::
   :header-rows: 1

   * - Trial
     - Change
     - Decision time at ss
     - Energy at ff
     - Largest kick
   * - ``second_cut``
     - The second cut with its earlier trim DAC
     - 1.69 ns
     - 160.0 fJ
     - 25.1 mV (ff, tap 31)
   * - ``first_sizing``
     - The second cut's first sizing: tail, stop, switch and latch NMOS of one finger, precharge of one finger, mirror diode of two fingers
     - 2.40 ns
     - 131.5 fJ
     - 14.8 mV (ff, tap 31)
   * - ``wide_inputs``
     - Input devices of 8 um (four units of 2 um) for a higher gm/ID
     - 2.04 ns
     - 194.4 fJ
     - 30.4 mV (ff, tap 31)
   * - ``strong_tail``
     - Tail of 1 um by 1 um
     - 2.26 ns
     - 155.5 fJ
     - 22.9 mV (ff, tap 31)
   * - ``slow_tail``
     - Tail of 0.5 um by 1 um, three fingers
     - 2.02 ns
     - 162.7 fJ
     - 21.5 mV (ff, tap 31)
   * - ``long_latch``
     - Isolation and latch devices at L 0.26 um, where the kit's threshold is lower
     - 1.79 ns
     - 167.9 fJ
     - 25.2 mV (ff, tap 31)
   * - ``wide_latch``
     - Isolation of 2 um and latch NMOS of 1 um at the minimum length
     - 1.79 ns
     - 187.0 fJ
     - 24.7 mV (ff, tap 31)
   * - ``strong_precharge``
     - Precharge PMOS at the minimum length, three fingers
     - 1.69 ns
     - 152.8 fJ
     - 70.6 mV (ff, tap 31)
   * - ``summing_cap``
     - A 1 um by 1 um MOS capacitor on each summing node
     - 2.07 ns
     - 195.4 fJ
     - 22.4 mV (ff, tap 31)
   * - ``narrow_cascode``
     - Trim cascodes of 0.3 um and a bias cascode diode of 0.3 um by 1 um
     - 1.72 ns
     - 157.5 fJ
     - 26.4 mV (ff, tap 31)
   * - ``slow_tail_driver``
     - Tail switch driver PMOS of 0.15 um by 2 um, for a slower tail turn-on
     - 3.33 ns
     - 164.3 fJ
     - 24.8 mV (ff, tap 31)

On the extraction of the first sizing's compact layout (``signoff extract`` at
commit 8eb6c67), ``trials.py --cell`` showed that the tail stack limited the
decision at ss. As extracted it gave 4.41 ns at ss, 257.6 fJ at ff and a kick
of 10.0 mV at ff, tap 31. With the tail, stop and switch twice as wide
(``--scale 'cs vdd tl=2' --scale 'tl go tg=2' --scale 'tg clkt vss=2'``) it gave
3.28 ns, 281.1 fJ and 16.7 mV, and with the tail three times as wide and the
latch NMOS twice as wide (``--scale 'cs vdd tl=3' --scale 'tl go tg=2' --scale
'tg clkt vss=2' --scale 'o[12] o[12] l[12]=2'``) 2.87 ns, 282.7 fJ and
18.2 mV. The drawn design takes the last of these, and its own layout then
added wiring that brought the decision at ss back to 3.57 ns.

The trim cascodes were first 0.3 um wide with a bias cascode diode of 0.3 um by
1 um (trial ``narrow_cascode``). Its netlist (``trials.py --netlist``) run
through ``signoff sim signoff/flash_comparator.toml trim --schematic`` gave
only 38 to 42 mV of range at tt, because the DAC output node sat too low for
the units, so the cascodes were widened and the diode lengthened. With the
drawn tail of three fingers, a mirror diode of two fingers left 18.5 mV of
upward range at ss, tap 0 on the extracted layout (``signoff sim
signoff/flash_comparator.toml trim --corner ss``), and one finger gives 34 mV.

Second-cut design record
~~~~~~~~~~~~~~~~~~~~~~~~

The table gives, for each row, the first cut's worst figure, the second cut's
figure on its schematic and after extraction, and what changed it. The
extracted figures come from the sign-off run (``make signoff`` on eight cores,
beside the offset-corners runs) of the tree of commit c6a13a2, the drawn
design. The schematic figures of the
decision, energy and kickback rows come from the trial ``second_cut`` above,
and those of the trim rows from ``signoff sim signoff/flash_comparator.toml
trim --schematic`` on the first sizing, both with the DAC drawn before the
present one; they were not run again. The second cut's noise was not run on
its schematic.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - First cut
     - Second cut, schematic
     - Second cut, extracted
     - What changed it
   * - decision_time (3 ns)
     - 4.18 ns, ss, tap 31
     - 1.69 ns, ss
     - 3.61 ns, ss, tap 0
     - A tail stack three and two fingers wide and a latch NMOS of two fingers.
   * - energy (150 fJ)
     - 166.5 fJ, ff, tap 31
     - 160.0 fJ, ff
     - 325.9 fJ, ff, tap 31
     - Precharged summing nodes that swing about 1.2 V on each side, the wider
       tail, about 90 fF of wiring on the switching nets, and the DAC's
       replica bias and keep-alive units, which draw current all period.
   * - noise (600 uV)
     - 8372 uV, ss, tap 31
     - not run
     - 2493 uV, ss, tap 31 (887 uV at ss, tap 0; 572 and 1381 uV at tt; 388
       and 652 uV at ff)
     - More charge on the summing nodes (about 24 fF each, devices and
       wiring, over a swing of about 1 V), but the conducting input devices
       integrate at a gm/ID of about 10 at tap 31 (section Second-cut models).
   * - offset_trimmed (+-1.5 mV)
     - -418 to 427 mV, tap 31
     - not run
     - not measured: 2 of the 40 runs at tt, tap 31 refuse their figure; the
       38 that print one give -0.86/+0.90 mV as mean -/+ 3 sigma, and the 40
       at tap 0 -0.65/+0.50 mV. At ss, tap 31 the offset-corners run gives
       -1.57 mV (section Offset bench)
     - A DAC of 63 identical units switched at their drains, whose current
       reaches the summing nodes through a cascode and a pass device on each
       side, biased from a replica of an input device (case T5).
   * - kickback (5 mV)
     - 43.4 mV, ff, tap 31
     - 25.1 mV, ff, tap 31
     - 17.5 mV, ff, tap 31
     - Precharged summing nodes and a tail stopped after the decision.
   * - trim_up, trim_down (20 mV)
     - 150 to 295 mV, with a 25 mV step
     - 32 to 64 mV
     - 38.3 to 80.6 mV
     - The DAC's range, whose unit current follows a replica of an input
       device over the corners.

The drawn layout is 45.54 um by 49.63 um (section Layout).

The extracted wiring of the nodes that the first layout made slow is given by
``dahgm nodecap`` (the sum of every extracted capacitor on the net, and the
drain, gate and source capacitances of the schematic's devices on it at the end
of reset at tt), which ``make report`` runs after ``signoff extract``.

.. list-table::
   :header-rows: 1

   * - Net
     - First cut, wiring
     - Second cut, wiring
     - Second cut, devices
     - Second cut, total
   * - s1, s2
     - 12.9, 12.5 fF
     - 14.87, 14.00 fF
     - 9.10, 9.10 fF
     - 23.97, 23.10 fF
   * - cs
     - 18.3 fF
     - 17.43 fF
     - 18.46 fF
     - 35.89 fF
   * - clki
     - 10.7 fF
     - 16.28 fF
     - 10.82 fF
     - 27.10 fF

The design file limits each summing node to 25 fF in total, and s1 carries
23.97 fF (``dahgm nodecap`` on the extraction of the tree of c6a13a2 by
``signoff run signoff/flash_comparator.toml --only drc,lvs,pex``).

Second-cut noise figures
~~~~~~~~~~~~~~~~~~~~~~~~

The drawn design (the tree of commit c6a13a2) gave the figures below in the
sign-off run named in section Second-cut design record, each of 200 pilot and
1,500 fitted decisions at 80 MHz from the settled state, three chunks side by
side, on eight cores beside other runs. At every point the noiseless chunk
decided all 25 decisions at +-540 uV the right way at the step limit given
(200 ps, and 100 ps at ff). Every point settled in one warm-up run. At tt,
tap 0 ngspice stopped one pilot chunk with a time step too small, and the
bench ran it again with the same sources and the trap method; that chunk is
the one counted as run again after a stall.

.. list-table::
   :header-rows: 1

   * - Corner, tap
     - vn (uV)
     - fit error (uV)
     - integration (ns)
     - step limit (ps)
     - cost (s per decision)
     - wall (s)
   * - tt, 0
     - 572.0
     - 19.0
     - 0.405 to 2.395
     - 200
     - 0.536
     - 1033
   * - tt, 31
     - 1381.4
     - 47.7
     - 0.405 to 2.245
     - 200
     - 0.528
     - 1020
   * - ss, 0
     - 887.4
     - 31.0
     - 0.615 to 3.865
     - 200
     - 0.555
     - 1101
   * - ss, 31
     - 2493.4
     - 83.7
     - 0.595 to 4.055
     - 200
     - 0.573
     - 1131
   * - ff, 0
     - 387.7
     - 13.7
     - 0.275 to 1.465
     - 100
     - 0.679
     - 1231
   * - ff, 31
     - 652.3
     - 22.2
     - 0.275 to 1.295
     - 100
     - 0.663
     - 1195

The noise row is met at tt, tap 0 and ff, tap 0. The figures below were
made on earlier layouts of the second cut, with the DAC drawn before the
present one.

The six noise runs of the sign-off of CI on a clean clone of 41eab34, each
200 pilot and 1,500 fitted decisions at the decision bench's 80 MHz with the
tied dummies left out, three chunks of 25 decisions side by side. The machine
ran the paired checks and another sign-off beside it. Integration is from the
summing nodes' peak to the latch nodes parting by VDD/10, after the clock edge.

.. list-table::
   :header-rows: 1

   * - Corner, tap
     - vn (uV)
     - fit error (uV)
     - integration (ns)
     - step limit (ps)
     - cost (s per decision)
     - wall (s)
   * - tt, 0
     - 735.3
     - 24.4
     - 0.435 to 1.805
     - 200
     - 0.372
     - 795

   * - tt, 31
     - 1148.7
     - 38.9
     - 0.435 to 1.675
     - 200
     - 0.368
     - 796

   * - ss, 0
     - 826.8
     - 28.2
     - 0.725 to 3.405
     - 200
     - 0.368
     - 786

   * - ss, 31
     - 2106.8
     - 70.0
     - 0.735 to 3.215
     - 200
     - 0.381
     - 794

   * - ff, 0
     - 412.7
     - 13.7
     - 0.285 to 1.275
     - 100
     - 0.551
     - 932

   * - ff, 31
     - 639.0
     - 21.3
     - 0.285 to 1.145
     - 100
     - 0.534
     - 915

The noise row is met at ff, tap 0 only. No chunk stalled. The slowest run
took 932 s of wall time beside the other benches of the sign-off, within the
15 minutes that the plan sets for it by 32 s. Until 41eab34 the bench decided
on a 93 MHz noise clock. The CI run of cbe25ac read 789.5, 1222.2, 848.3,
2079.9, 426.9 and 673.0 uV on it at the same points, 1.3 % below to 7.4 %
above the 80 MHz figures, with costs of 0.391 to 0.508 s per decision. The
paired checks (next section) took the noise clock out.

The clean-clone ``.ci/run`` of 503338f held to two cores (``taskset -c
0,1``), while a clean-clone run of the same commit used the other six cores
for its first 38 minutes, gave the same six figures to the last digit. Its
noise runs took 835 to 1157 s of wall time each (0.46 to 0.66 s of one core
per decision), and the whole run took 5607 s: environments 58 s, tables 200 s,
tests 152 s, sizings 27 s, netlists 2 s, layouts 2 s, sign-off 5131 s (spec
check 3908 s, faults check 1220 s, 157.6 core-minutes), report 5 s and cost
29 s. That is 33 minutes past the 60 that CI may take on a two-core machine,
so ``signoff/pending`` holds a ``ci:two_core_run`` row (design review, case
D6). The two ff runs took more than the 15 minutes that the plan sets for the
slowest noise run, and signoff's limit for the bench stays at 30 minutes. The
six-core run took 2258 s, with 154.7 core-minutes in sign-off.

The clean-clone run of cbe25ac, whose noise bench decided on the faster noise
clock, took 4643 s held to two cores (sign-off 4273 s, 129.4 core-minutes),
with noise runs of 622 to 866 s.

Paired checks of the noise bench's savings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two savings of the noise bench were checked by paired runs
(``benches/flash_comparator/noise_pair.py``, section Noise bench) at every
corner and tap: the faster noise clock (93.0 MHz, a 4.5 ns reset) and the
netlist without its tied dummies. The runs used the noise folders of the
sign-off in the clean-clone CI run of 7734c87, whose extracted netlist equals
that of the design signed off now, and 100 realizations with 12 halvings of a
bracket of six signed-off sigmas per side. Each side's sigma is the spread of
its 100 thresholds. The reference side decides at 80 MHz on the reduced
netlist, as the bench now does. The 80 MHz and noise-clock sides ran first,
with noise_pair.py as it stood before 41eab34 named its sides anew (the noise
clock was then the reference side), and their files were renamed to the new
sides. The whole-netlist side at 80 MHz ran with 41eab34 (``--keep``), on the
same seeds, and its comparison checked the sequences of both files. The
difference is the changed side's sigma over the reference's, less one, with
its bootstrap error, in percent.

.. list-table::
   :header-rows: 1

   * - Corner, tap
     - sigma at 80 MHz (uV)
     - sigma on the noise clock (uV)
     - noise clock (%)
     - verdict
     - sigma with the tied dummies (uV)
     - tied dummies (%)
   * - tt, 0
     - 895.9
     - 991.8
     - +10.70 +- 1.16
     - differs
     - 895.9
     - 0.000 +- 0.000

   * - tt, 31
     - 983.0
     - 1116.5
     - +13.58 +- 2.04
     - differs
     - 983.0
     - 0.000 +- 0.000

   * - ss, 0
     - 976.0
     - 996.6
     - +2.11 +- 1.46
     - not resolved
     - 976.0
     - -0.004 +- 0.014

   * - ss, 31
     - 1848.7
     - 1858.4
     - +0.53 +- 0.78
     - not resolved
     - 1849.3
     - +0.036 +- 0.021

   * - ff, 0
     - 443.7
     - 471.0
     - +6.15 +- 1.65
     - differs
     - 443.7
     - 0.000 +- 0.000

   * - ff, 31
     - 658.6
     - 695.6
     - +5.62 +- 1.61
     - differs
     - 658.6
     - 0.000 +- 0.000


The noise clock reads 5.6 to 13.6 % above 80 MHz at tt and ff, beyond 2 % by
more than two errors, so it is out of the bench and the bench decides at
80 MHz. At ss its difference is within its error, which is too large (0.78
and 1.46 %) to show 2 %. The thresholds of the two clocks correlate only to
0.980 to 0.994, against 1.000 for the netlists, so the faster clock changes
the decisions themselves and not only their noise. The tied dummies change
no threshold at tt and ff and move sigma by -0.004 % at ss, tap 0 and by
+0.036 % at ss, tap 31, so the reduced netlist stays. The noise clock cost 3 to 7 % less CPU time per decision
than 80 MHz (0.46 to 0.59 s against 0.48 to 0.63 s of one core), and the
whole netlist 13 to 17 % more (0.55 to 0.72 s); these costs were measured
while the machine ran other jobs beside them.

These are the only checks of the savings that resolve a few percent. The
independent checks of the first cut (section Noise figures) compare runs with
their own seeds and cannot show a saving harmless (design review, case W5).
The sigma of the 100 thresholds on the noise clock differs from the signed-off
fit on the same clock by -11 to +26 %, more than the 7 % of one sigma that 100
realizations allow; the bisection's decisions follow each other at other
levels than the fit's, and which of the two the memory between decisions
favours was not measured.

Second-cut noise by part
~~~~~~~~~~~~~~~~~~~~~~~~

The study option ``--only`` of the noise bench keeps the noise sources of one
part of the comparator and leaves out the others: the input devices (channel
between a summing node and cs), the tail stack (both ends among cs, tl, tg and
vss), the clock buffer (a clock net on the channel), the latch (the isolation
devices, the latch, reset and precharge devices on o1, o2, l1, l2) and the
rest (output buffers, NOR gate, trim DAC). The devices that get a source are
the same as in the signed-off run. Each run below is ``noise_study.py RUN
OUT --only PART --decisions 600`` (200 pilot and 600 fitted decisions, so the
figure prints as vn_study_uv) on the sign-off decks of CI of cbe25ac, on the
93 MHz noise clock that the bench used then, and the
group runs ``inputs``, ``tail``, ``clock`` and ``latch`` at ss, tap 31 gave
the same figures to the last digit as a scratch run outside the repository
that made the same selection.

.. list-table::
   :header-rows: 1

   * - Corner, tap
     - Part
     - Sources
     - vn (uV)
     - fit error (uV)
   * - ss, 31
     - every part (signed off)
     - 50
     - 2079.9
     - 71.4
   * - ss, 31
     - inputs
     - 16
     - 1427.3
     - 77.3
   * - ss, 31
     - latch
     - 6
     - 1704.2
     - 93.5
   * - ss, 31
     - tail
     - 7
     - 880.8
     - 64.2
   * - ss, 31
     - clock
     - 3
     - 840.5
     - 59.1
   * - ss, 31
     - rest
     - 18
     - 881.4
     - 71.5
   * - tt, 31
     - every part (signed off)
     - 43
     - 1222.2
     - 44.8
   * - tt, 31
     - inputs
     - 8
     - 1001.7
     - 63.9
   * - tt, 31
     - latch
     - 7
     - 965.6
     - 50.7
   * - tt, 0
     - every part (signed off)
     - 47
     - 789.5
     - 27.5
   * - tt, 0
     - inputs
     - 16
     - 764.0
     - 40.9

At tt, tap 0 the input devices give nearly all of the noise. At tap 31 the
isolation and latch NMOS devices give about as much as the input devices at
tt, and more at ss, and the tail stack and the clock buffer add about 0.85 mV
each at ss. The parts do not add in quadrature: at ss, tap 31 their
quadrature sum is 2.68 mV, against 2.08 mV with every source. The second-cut noise
model counts the input devices alone, and even for them it gives 516, 629 and
739 uV where these runs give 764, 1002 and 1427 uV.

These runs were made before the bench started from the settled state (design
review, case N3), and the tail's and clock buffer's figures come from the
bench's method, not from their noise. Each chunk of 25 decisions started from
the DC point with one warm-up period, while the trim DAC's bias settles over
about 40 periods at ss, tap 31, moving the threshold by about 4 mV over the
first periods. ``noise_study.py`` with ``--scale 0`` (every source kept, with
no current) on the sign-off decks of 41a24de's working tree gave 786 uV (fit
error 31 uV) with the old start (``--from-dc``, 3,200 noisy decisions, 1,500
fitted), and in every chunk the second to fourth decisions at +1 mV went the
other way. A floor of about 0.8 mV in quadrature also explains why the parts
did not add up: taking 0.84 mV from each run in quadrature leaves the parts'
squares adding to the whole.

From the settled state the bench is linear in its sources. At ss, tap 31 on
the same decks, with 1,500 fitted decisions each:

.. list-table::
   :header-rows: 1

   * - Every source's current times
     - vn (uV)
     - fit error (uV)
   * - 0
     - no spread: the 600 pilot decisions at 0.54 to 1.62 mV either side split
       into all zeros below and all ones above, so no fit was possible
     -
   * - 1
     - 2575.5
     - 87.3
   * - 2
     - 5392.8
     - 182.9

The doubled sources give 2.094 times the figure, 242 uV above twice it,
against a combined error of 253 uV. The settled comparator is noisier than
the one the old bench measured (2575 against 2107 uV at ss, tap 31): its
integration between charge sharing and regeneration lasts 3.14 ns against
2.48 ns, and the threshold search finds it 2.42 mV from the nominal against
2.64 mV. The figures of the part runs above are therefore not repeated from
the settled state, and the noise model's latch share (design review, case N2)
is still to be built against the settled bench.

Trim transfer
~~~~~~~~~~~~~

``benches/flash_comparator/trim_transfer.py`` measured every code at tt, taps 0
and 31, on the trim decks of the sign-off run of the tree of commit c6a13a2,
in eight runs per tap of 15 or 16 codes each (``--jobs 2``, 58 minutes of
wall time beside the offset-corners runs and the sign-off's faults check).
Each code is read by the trim bench's search, within 16 clock periods of the
change from the code before it. The figure below is drawn from
``build/datasheet/trim_transfer_second_cut.csv``.

.. figure:: flash_comparator/trim_transfer_second_cut.png

   Threshold against trim code of the second cut at tt, taps 0 and 31
   (``benches/flash_comparator/trim_transfer.py``, generated from the trim
   decks of the sign-off run of the tree of commit c6a13a2).

The threshold at the zero code lies 4.92 mV (tap 0) and 7.08 mV (tap 31)
above the nominal one. At tap 0 a step between neighbouring codes moves it by
0.61 mV on average, at most 0.97 mV upwards (codes 33 to 34) and 0.88 mV
downwards (codes -41 to -42); at tap 31 by 0.90 to 0.94 mV on average, at most
1.47 mV (codes 49 to 50) and 1.38 mV (codes -37 to -38). The transfer is
monotonic but for one step, codes 31 to 32, which moves back by 0.06 mV at
tap 0 and 0.13 mV at tap 31, against a resolution of 0.03 mV. Codes 0 and 1
lie 0.72 mV apart at tap 0 and 1.06 mV at tap 31, and codes 0 and -1 0.75 and
1.09 mV, so the sign bit does not move the threshold by itself (design
review, case T2).

Code-change wait
~~~~~~~~~~~~~~~~

``benches/flash_comparator/code_wait.py`` measures how many clock periods
after a trim code change a decision shows the new code's threshold. It runs
on the extracted netlist and the noise bench's settled state at the zero code
(``steady.json``) of each noise run of the last sign-off, with nominal devices,
the ideal 80 MHz clock of the benches and 10 fF on each output. Every run
starts from that state with the new code on the trim pins, so the code changes
at the start of a reset phase. The settled threshold is the trim bench's
fourth reading at the new code, made over periods 49 to 64 after the change.
Then ten runs of 64 periods each hold the input 0.1, 0.2, 0.5, 1 and 2 mV
above and below it. For each band, the wait is the first period from which
every decision on both sides agrees with its input. A band counts as reached
only where at least the last 16 decisions agree, and otherwise as not reached
in 64 periods. ``tests/test_code_wait.py`` checks it against a hand
calculation on a behavioural comparator whose threshold settles
exponentially. CI runs those tests, but not the study itself.

Its run on the extraction of the tree of commit c6a13a2 (tap 0, ``--jobs 2``,
63 minutes of wall time beside the offset-corners runs, the trim transfer and
the sign-off's faults check, on a copy of the sign-off's noise runs) gave
these waits, in clock periods after the change from the zero code:

.. list-table:: Code-change wait, drawn second cut, tap 0 (clock periods)
   :header-rows: 1

   * - corner, code
     - settled threshold (mV)
     - within 0.2 mV
     - within 0.5 mV
     - within 1 mV
   * - tt, +16
     - -5.36
     - 1
     - 1
     - 1
   * - tt, -16
     - +15.52
     - 3
     - 1
     - 1
   * - tt, +40
     - -20.08
     - 16
     - 3
     - 2
   * - tt, -40
     - +30.52
     - 5
     - 4
     - 3
   * - ss, +16
     - -10.55
     - 2
     - 2
     - 2
   * - ss, -16
     - +21.27
     - 3
     - 2
     - 2
   * - ss, +40
     - -30.89
     - 12
     - 4
     - 3
   * - ss, -40
     - +41.98
     - 17
     - 4
     - 3
   * - ff, +16
     - -9.14
     - 5
     - 1
     - 1
   * - ff, -16
     - +19.55
     - 2
     - 2
     - 1
   * - ff, +40
     - -29.17
     - 12
     - 4
     - 2
   * - ff, -40
     - +40.11
     - 3
     - 3
     - 2

Within 0.1 mV, four of the twelve changes are not reached in 64 periods (tt
and ss at code +40, ff at codes +16 and +40). The history bench reads the
threshold after two decisions of one sign only (section Threshold history), so
a memory of longer runs of one decision is not in its figure.

Second-cut models
~~~~~~~~~~~~~~~~~

``dahgm/second_cut.py`` predicts every row of the specification for the drawn
second cut at each corner and tap from the design file, the gm/ID tables and
the wiring capacitance of the extraction, stated per node in the design file
(section ``[wiring]``, the sums of the extracted capacitors on each net of the
layout of d09c737). ``dahgm report flash_comparator`` uses these models for a
design with the second cut's devices and the first cut's models (section
Predictions) for a design with the first cut's. Each node's device
capacitance is the sum of the looked-up junction, gate and gate-drain
capacitances of the devices on it.

.. list-table::
   :header-rows: 1

   * - Row
     - Model
   * - integration point
     - The summing nodes integrate from VDD down to VDD less the isolation
       device's threshold, where the latch takes over, and the model works at
       the middle of that swing. The tail, its stop and its switch are solved
       in series with their gates at VDD; the common source level is where
       they carry what the four input devices carry. The signal gain
       d(I1 - I2)/d(vip - vin) counts the common source node's movement.
   * - decision_time
     - The two clock inverters and the tail driver's weak PMOS, each C VDD / 2
       over its saturation current; the summing nodes' fall over the swing at
       the side current; the fall of summing and latch-source nodes by the
       latch NMOS threshold; regeneration with tau = C_o / (gm_n + gm_p) from
       the imbalance that 1 mV leaves; the output inverter into its 10 fF and
       the NOR gate.
   * - energy
     - C VDD^2 of the clock nets, one output and the stop node; C VDD^2 of the
       summing nodes, the latch sources and one latch output, which the tail
       runs down before the stop acts; the common source and tail nodes from
       their reset level; and the current that the trim bias and the two
       keep-alive units draw over the period at the zero code.
   * - noise
     - The white current noise 4 k T gamma gm of the four input devices,
       integrated over the integration time T = C_s dV / I_side, against the
       signal charge: vn^2 = sum S / (2 G^2 T). With four equal devices this
       is 16 k T gamma / ((gm/ID) Q_int). The latch's share is not counted.
   * - kickback
     - R C dV/dt into 1 kOhm: the summing node's fall through the input
       device's gate-drain capacitance and the common source node's fall (its
       drop over the tail driver's edge, or the tail current over its
       capacitance where that is slower) through its gate-source
       capacitance.
   * - trim_up, trim_down
     - The DAC's whole current, 63 units on the unit diode's level with their
       drain on the DAC node below the cascode, against the signal gain; the
       same in both directions. The unit diode carries the replica's current,
       solved with its source on its load diode and its drain on the mirror
       diode, times the mirror's ratio.
   * - offset_trimmed
     - The residual of a nearest-code search, spread evenly over the local
       step, whose mean square grows with the units that change between
       neighbouring codes and their Pelgrom mismatch, and what the range leaves
       of a normal raw offset (Pelgrom and width and length spreads of the
       input devices).

``tests/test_second_cut.py`` checks the noise model against the four-device
formula worked by hand, the kickback model against R C dV/dt for given node
rates, the energy model against C V^2 for given capacitances, the integration
phase of the decision time against C dV / I, the trim range and the residual
of an even step against hand values, and the tail stack and the current of the
trim bias's diode stack against an operating point of ngspice at tt (within
5 %).

That check found a fault of the tables' bias lookup: below the first VDS step
of 60 mV it interpolated ln ID towards the zero current at VDS = 0, and gave
a switch in triode at 20 mV some 10^-17 of its current. The lookup now follows
a cubic in VDS through both ends with the stored gds as its slopes, within
0.2 % of direct runs of a switch, a device in weak inversion and a long PMOS
(``tests/test_lut.py``, test_current_below_the_first_vds_step_against_a_direct_run).
The first cut's model tests pass after the change.

The table gives what ``dahgm report flash_comparator`` printed on a sign-off
of the working tree of 4f8eee8, whose offset bench read each threshold one
clock period after a code change while the DAC's bias settled (design review,
case T4), so its offset figures are not the settled ones. Its trim figures
are read within 16 clock periods of each code change and lie below the
settled range (case T3). It was made with
the noise bench started from the settled state (design review, case N3) and the decision-time model of phases (section
Second-cut decision phases); the noise figure at ff, tap 0 comes from a study
run of the same bench, since the sign-off's run there stopped before the bench
allowed eight warm-up runs. Its other figures equal those of the clean-clone
CI of 41a24de to the last digit (the sizing keeps the design file's sizes, so
the netlist and the layout are unchanged). 28 of 38 points lie within 30 %,
and the 10 misses stand in ``signoff/pending`` with both numbers.

Against the report of 4f8eee8 (the tables with the part per device of every
capacitance, design review case G5), the decision time at ss moved from 31 %
and 37 % short to 15 % and 26 % short, and at ff, tap 0 from 15 % short to 2 %
long. The kickback predictions moved by 2 % with the tail driver's edge, and
still miss at ff by 33 and 34 %, since the largest kick there comes at the
reset edge (section Second-cut kickback by edge). The noise figures from the
settled state are higher at tt, tap 31, at ss and at ff, tap 31 (1124 against
827 uV at ss, tap 0, and 2680 against 2107 uV at ss, tap 31) and lower at tt,
tap 0 and ff, tap 0, so the noise model, which counts the input devices alone, now misses at
ss, tap 0 as well (45 %), and at tt, tap 31 and ss, tap 31 by 52 and 72 %. The
energy model holds within 6 % at every point. The offset model expects about
half a trim step, about 1.1 mV at 3 sigma. The trim bench reads each end code
within 16 clock periods of its change from the zero code, while the DAC's bias
still settles (design review, case T3), so its trim figures lie below the
settled range, most at ss, tap 0, where the model misses by 85 %.

The tables' part per device moved the predictions by at most 1.5 % against
the tables of one finger that 41a24de used (the same report on the same
tables with the one-finger rule put back: capacitances of one finger times the
finger count, interpolated in 1/L): decision time 1.2 to 1.5 % shorter, energy
0.9 to 1.2 % less, kickback 0.9 to 1.1 % more, noise 0.1 to 0.2 % more, trim
and offset unchanged.

.. list-table::
   :header-rows: 1

   * - Row, corner, tap
     - Predicted
     - Signed off
     - Error
   * - decision_time, ff, 0
     - 1.45 ns
     - 1.42 ns
     - 2%
   * - decision_time, ff, 31
     - 1.15 ns
     - 1.28 ns
     - 10%
   * - decision_time, ss, 0
     - 3.03 ns
     - 3.57 ns
     - 15%
   * - decision_time, ss, 31
     - 2.63 ns
     - 3.56 ns
     - 26%
   * - decision_time, tt, 0
     - 1.99 ns
     - 2.13 ns
     - 6%
   * - decision_time, tt, 31
     - 1.63 ns
     - 2 ns
     - 19%
   * - energy, ff, 0
     - 285 fJ
     - 302 fJ
     - 6%
   * - energy, ff, 31
     - 292 fJ
     - 312 fJ
     - 6%
   * - energy, ss, 0
     - 195 fJ
     - 197 fJ
     - 1%
   * - energy, ss, 31
     - 201 fJ
     - 205 fJ
     - 2%
   * - energy, tt, 0
     - 236 fJ
     - 247 fJ
     - 4%
   * - energy, tt, 31
     - 243 fJ
     - 256 fJ
     - 5%
   * - kickback, ff, 0
     - 8.15 mV
     - 12.1 mV
     - 33% (listed)
   * - kickback, ff, 31
     - 11.6 mV
     - 17.7 mV
     - 34% (listed)
   * - kickback, ss, 0
     - 3.64 mV
     - 4.47 mV
     - 19%
   * - kickback, ss, 31
     - 4.69 mV
     - 6.1 mV
     - 23%
   * - kickback, tt, 0
     - 5.77 mV
     - 7.14 mV
     - 19%
   * - kickback, tt, 31
     - 7.94 mV
     - 10.6 mV
     - 25%
   * - noise, ff, 0
     - 463 uV
     - 408 uV
     - 13%
   * - noise, ff, 31
     - 568 uV
     - 738 uV
     - 23%
   * - noise, ss, 0
     - 618 uV
     - 1124 uV
     - 45% (listed)
   * - noise, ss, 31
     - 740 uV
     - 2680 uV
     - 72% (listed)
   * - noise, tt, 0
     - 517 uV
     - 583 uV
     - 11%
   * - noise, tt, 31
     - 630 uV
     - 1301 uV
     - 52% (listed)
   * - offset_trimmed, tt, 0
     - (-1.12, 1.12) mV
     - (-0.107, 0.128) mV
     - 948% (listed)
   * - offset_trimmed, tt, 31
     - (-1.16, 1.16) mV
     - (-0.233, 0.264) mV
     - 398% (listed)
   * - trim_down, ff, 0
     - 98.1 mV
     - 95.2 mV
     - 3%
   * - trim_down, ff, 31
     - 103 mV
     - 117 mV
     - 12%
   * - trim_down, ss, 0
     - 63 mV
     - 77.9 mV
     - 19%
   * - trim_down, ss, 31
     - 66.5 mV
     - 107 mV
     - 38% (listed)
   * - trim_down, tt, 0
     - 77.2 mV
     - 88.8 mV
     - 13%
   * - trim_down, tt, 31
     - 80 mV
     - 114 mV
     - 30%
   * - trim_up, ff, 0
     - 98.1 mV
     - 89.8 mV
     - 9%
   * - trim_up, ff, 31
     - 103 mV
     - 99 mV
     - 4%
   * - trim_up, ss, 0
     - 63 mV
     - 34.1 mV
     - 85% (listed)
   * - trim_up, ss, 31
     - 66.5 mV
     - 50.6 mV
     - 31% (listed)
   * - trim_up, tt, 0
     - 77.2 mV
     - 65.1 mV
     - 18%
   * - trim_up, tt, 31
     - 80 mV
     - 66 mV
     - 21%

The energy model at ff, tap 31 (the terms of ``SecondCut.energy`` in
``dahgm/second_cut.py``, worked out from this commit's design file and tables)
divides the 292 fJ that it predicts as follows: clock nets 93 fJ (clkb 23,
clki 54, clkt 17), summing nodes 83 fJ, the output with its 10 fF load 32 fJ,
the latch outputs and sources 30 fJ, the common source and tail nodes 25 fJ,
the stop node 20 fJ and the trim bias 8 fJ. With the one-finger tables of
41a24de it gave 295 fJ: clock nets 94 fJ, latch 31 fJ, common source and tail
26 fJ and stop node 21 fJ, the rest as now. The clock nets and the summing nodes alone take more than the 150 fJ of
the row.

Second-cut decision phases
~~~~~~~~~~~~~~~~~~~~~~~~~~

The decision-time model (``SecondCut.phases``) is a chain of seven phases, each
from the mark where the one before it ends: clk at VDD/2, clkb at VDD/2, clkt
at VDD/2, the summing nodes 10 mV below VDD, the first latch source 10 mV below
its reset level (the isolation device has opened), the winning latch output
10 mV below VDD (the latch NMOS conducts), the latch outputs VDD/2 apart, and
the output at VDD/2. The extracted second cut was timed with the same marks
from 1 ps waveforms of the sign-off decision decks of 41a24de's working tree
(a study run outside the repository; the chain adds up to each deck's own
delay within 6 ps, the difference of the finer time step). That layout had the
earlier trim DAC, whose dump and evaluation switches loaded the clock nets, and
7.04 fF of wiring on each output, while the model now takes the wiring of the
drawn layout (design file, section ``[wiring]``). Each cell below gives the
model, the extracted run and the error, in ps, at the worse sign of each
point.

.. list-table::
   :header-rows: 1

   * - Phase
     - ss, tap 0
     - ss, tap 31
     - tt, tap 0
   * - clock buffer (clk to clkb)
     - 99 / 131 (-24 %)
     - 99 / 131 (-24 %)
     - 59 / 83 (-29 %)
   * - tail driver (clkb to clkt)
     - 650 / 619 (+5 %)
     - 650 / 622 (+5 %)
     - 374 / 363 (+3 %)
   * - tail stack (clkt to the summing nodes' fall)
     - 396 / 424 (-7 %)
     - 396 / 409 (-3 %)
     - 219 / 253 (-13 %)
   * - integration
     - 547 / 592 (-8 %)
     - 421 / 497 (-15 %)
     - 350 / 384 (-9 %)
   * - charge sharing and latch-source fall
     - 158 / 275 (-43 %)
     - 122 / 239 (-49 %)
     - 100 / 176 (-43 %)
   * - regeneration
     - 977 / 1358 (-28 %)
     - 751 / 1512 (-50 %)
     - 759 / 754 (+1 %)
   * - output buffer
     - 194 / 176 (+10 %)
     - 194 / 160 (+21 %)
     - 123 / 120 (+2 %)
   * - decision time
     - 3021 / 3574 (-15 %)
     - 2632 / 3570 (-26 %)
     - 1983 / 2132 (-7 %)

Each inverter edge (clock buffer, tail driver, output buffer) is C VDD/2 over
the driving device's saturation current, with the inverter's own gate-drain
capacitance counted twice, since its input and output swing in opposite
directions. The tail driver's weak PMOS reaches its full drive only when clkb
has fallen, one clock-buffer delay after clkb's half-way mark, so that delay
adds to its edge. Before the summing nodes fall, the tail current grows over
clkt's remaining rise (one tail-driver edge, t_r) while it pulls the common
source node from its reset level to the integration level, so that
Q = I t^2 / (2 t_r), and then the summing nodes come down from the kick of the
internal clock's edge. Charge sharing moves the latch source from VDD and the
summing node from the latch level down to where the latch NMOS is 0.1 V past
its threshold. Regeneration is a slew at ss: the winning latch output falls by
three quarters of VDD while the latch source and summing node under it run
down, all at the side current. The extracted runs show what the model still
misses. The summing node goes on falling, about 0.16 V below the latch
source, while the latch source falls, and at ss the side current collapses
with the common source node during regeneration, more slowly at tap 31 than
at tap 0 (1.51 against 1.36 ns), where the model takes the larger side current
of tap 31. ``tests/test_second_cut.py`` holds every phase to its extracted
time within 10 %, with the twelve misses of the table listed, and checks each
phase against a hand calculation.

Second-cut kickback by edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A study run split the kick of the extracted second cut at every corner and tap
by edge and by node (the sign-off kickback decks of 41a24de's working tree,
rerun with the input devices' capacitances and the node waveforms saved; each
pin's deviation is rebuilt from its summing-node and common-source terms
within 0.06 mV rms, and the decks printed the signed-off kick_mv to the last
digit). The largest kick at ff and at tt, tap 0 comes at the reset edge,
about 0.45 ns after clk falls, as the precharge devices pull the summing nodes
back up and the common source node follows, an edge that the kickback model
leaves out. At ss and at tt, tap 31 it comes as the summing nodes fall in the
evaluation, the edge that the model counts.

.. list-table::
   :header-rows: 1

   * - Corner, tap
     - Largest kick (mV)
     - Time after the clock edge (ns)
     - Edge
     - ds/dt, dcs/dt (V/ns)
   * - ff, 31
     - +17.69 (vrp)
     - 6.71
     - reset: precharge
     - +1.56, +1.15
   * - ff, 0
     - +12.08 (vrp)
     - 6.71
     - reset: precharge
     - +2.39, +0.75
   * - tt, 0
     - +7.14 (vrp)
     - 6.93
     - reset: precharge
     - +1.11, +0.54
   * - tt, 31
     - -10.61 (vrp)
     - 0.74
     - summing nodes' fall, with the tail's turn-on
     - -1.79, -0.72
   * - ss, 31
     - -6.10 (vrp)
     - 1.52
     - summing nodes' fall
     - -1.50, -0.11
   * - ss, 0
     - -4.47 (vrp)
     - 1.52
     - summing nodes' fall
     - -1.17, -0.07

At ff, tap 31 the evaluation edges give -16.5 mV on vrp at the tail's turn-on
(0.48 ns) and -11.1 mV as the input devices enter triode (0.90 ns), where the
gate-drain capacitance of the four vip devices grows from 1.9 to 5.3 fF. The
reference pins kick more than the signal pins because of wiring: the extraction
puts 1.54 fF between vrp and s2 and 1.48 fF between vrn and s1, against 0.45
and 0.51 fF for vin and vip. The stop of the tail accounts for about a quarter
of the dip at the decision (-4.95 mV on vrp at ff, tap 31: -4.66 mV with the
tail's gates held at VDD, -3.64 mV with the stop net held at VDD). The model
(design review, case X2) counts neither the reset edge nor the wiring between
the pins and the summing nodes, and it stays open.

Second-cut sizing run
~~~~~~~~~~~~~~~~~~~~~

``dahgm size flash_comparator`` reads the section ``[targets]`` of the design
file (each row's limit and the figure that the sizing holds its prediction to:
2.7 ns, 135 fJ, 540 uV, 4.5 mV and a trim range of at least 30 mV; a limit
that differs from the one in ``signoff/flash_comparator.limits.toml`` is
refused) and the section ``[choices]``, and judges the design file's own sizes
and every combination of the choices with the second-cut models: the worst
decision time at ss, energy at ff, noise, kickback and trim range over the
corners and taps. It keeps the candidate of least energy among those that meet
every target. When none does, it fails with the best point and writes nothing;
the best point is the candidate of least shortfall (the sum of each row's
relative miss) among those that the models predict no worse than the design
file's sizes on every row, so that the sizing never draws a design that its
own models expect to be worse than the one it replaces.

``dahgm size`` writes ``build/flash_comparator/sizing.json``: every device's
kind, finger width, length, finger count and units, each width and length
checked to lie on the 5 nm drawing grid and each finger width one of the swept
widths, with the trim bits, the targets, the predicted worst point of each row,
the chosen candidate and whether it meets every target. The Hdl21 generator
(``hdl/flash_comparator.py``) and the layout script
(``layout/flash_comparator.py``) read only this file, so ``make netlists
layouts`` builds it first (``make sizings``). While no candidate meets every
target, ``make`` runs ``dahgm size flash_comparator --best``, which writes the
best point marked ``"meets_targets": false`` and says so in capitals; ``dahgm
report`` then fails unless ``signoff/pending`` lists ``unbuilt:dahgm:size``,
and fails if that row stands once a sizing meets every target.

Its run on the design file of this section's commit (``make sizings`` on
eight cores, 8 s; ``dahgm size flash_comparator --jobs 2`` on the design file
of 7734c87, held to two cores, took 16 s for 24 candidates) judged the design
file's sizes and 24 candidates: the tail of 1 to 4 fingers of 0.5 um and 0.5
or 1 um long, and input fingers of 0.5, 1 or 2 um. None meets every target.
The predicted energy lies between 276 and 325 fJ for every candidate (279
and 328 fJ with the one-finger tables), since the choices do not reach the
clock nets and the summing nodes. With input fingers of 2 um the predicted
noise falls to 455 to 598 uV, and the kick rises to 10.6 to 21.5 mV. Every
candidate trades one row against another, so none is predicted no worse than
the second cut's sizes on every row, and the sizing keeps those sizes (three
tail fingers 0.5 um long, input fingers of 1 um): 3.03 ns at ss, tap 0,
292 fJ at ff, tap 31, 740 uV at ss, tap 31, 11.6 mV of kick at ff, tap 31 and
63 mV of trim range, as the sizing step of the clean-clone CI run of dd8f84d
printed with the decision-time model of phases (section Second-cut decision
phases). With the earlier decision-time model it printed 2.47 ns and 11.8 mV,
and with the one-finger tables of 41a24de 2.50 ns, 295 fJ, 739 uV, 11.7 mV
and 63 mV. The netlist and the layout drawn
from that sizing equal the second cut's (the netlist differs only in its first
line, which names the sizing; the GDS compared equal with KLayout's
LayoutDiff). A search of the model over 162 further variations of the second
cut (precharge and latch NMOS fingers, isolation width, the length of the
tail driver's PMOS and the width of the clock buffer's PMOS, each around the
second cut) found no point predicted no worse on every row either; it was a
study run, and those devices are not among the choices.

First-cut sizes
---------------

The sizes are in ``designs/flash_comparator.toml``, with widths and lengths in
um. Every width is one finger at one of the widths that the gm/ID tables
sweep (0.15, 0.3, 0.5, 1, 2 and 5 um), and units are parallel copies. The
first cut was sized with other widths, and each moved to the nearest swept
width (design review, case W2). On the schematic that moved the decision time
at ss, tap 31 from 2.37 ns to 2.43 ns and the energy at ff, tap 31 from
111 fJ to 112.6 fJ (``signoff sim signoff/flash_comparator.toml decision
--schematic``).

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
     - Role
   * - clock_in, clock_out
     - inverters
     - 0.3 / 0.5 and 0.5 / 1.0 (n / p), L 0.13
     - clock buffer, clk to clkb to clki
   * - tail
     - nmos
     - 0.3 / 0.8
     - starved tail
   * - input_p, input_n, reference_p, reference_n
     - nmos
     - 4 x 1.0 / 0.26 each
     - input devices of vip, vin, vrp and vrn
   * - isolation
     - nmos
     - 0.5 / 0.13
     - summing node to latch source
   * - latch_n, latch_p
     - nmos, pmos
     - 0.5 / 0.13, 0.5 / 0.13
     - cross-coupled pair
   * - reset_out, reset_source
     - pmos
     - 0.5 / 0.13, 0.5 / 0.13
     - reset of o1, o2 and l1, l2
   * - source_cap
     - nmos
     - 2.0 / 0.6
     - charge reservoir on l1 and l2
   * - output_n, output_p
     - inverter
     - 0.5 / 0.5, L 0.13
     - output buffer into 10 fF
   * - trim_switch
     - nmos
     - 0.15 / 0.13
     - magnitude switch, one per bit and side
   * - trim0 to trim5
     - nmos
     - 0.15 / 2, 0.15 / 1, 0.15 / 0.5, 0.15 / 0.26, 0.15 / 0.13, 0.3 / 0.13
     - trim current devices, LSB to MSB

First-cut sizing
----------------

The first cut started from the plan's input devices (four units of 1 um by
0.26 um each) and a hand estimate of the charges involved. The noise row asks
for 540 uV with margin. With 16 k T gamma / ((gm/ID) Q_int), gamma of 0.7 and
gm/ID of 15 at 125 C, the integrated charge per side would be

   Q_int = 16 x 1.38e-23 x 398 x 0.7 / (15 x (540e-6)^2) = 14 fC,

and the energy row allows 150 fJ at 1.32 V, about 114 fC of supply charge per
decision, which the clock buffer, the output buffers into 10 fF and the
latch's precharged nodes share.

The first schematic runs showed that the isolation devices are the crux. The
summing nodes are left near 0 V by the previous evaluation, so when the
isolation devices open they take the charge of the latch sources and, through
the latch NMOS, of the latch outputs. Without a reservoir the outputs fell to
about 0.78 V within 50 ps and the latch decided on capacitance mismatch
(design review, case S1). The MOS capacitor on each latch source keeps the
summing nodes near 0.45 V after the charge sharing, so the input devices
integrate in saturation. The tail length, the tail width and the reservoir
were then chosen on the schematic from a small sweep at the three corners and
both taps, for a decision time below 2.5 ns at ss and an energy below 125 fJ
at ff, and the clock and output buffers were made smaller after the first
extraction. Those sweeps ran outside the repository. The figures below come
from the committed schematic and the extracted layout.

Decision bench
--------------

``benches/flash_comparator/decision.sp`` is the bench named ``decision``. It
drives the clock at 80 MHz from an ideal source into the block's clock buffer,
loads each output with 10 fF and holds the trim at the zero code. signoff runs
it on the extracted netlist at every corner and at taps 0 and 31, and
``signoff sim signoff/flash_comparator.toml decision --schematic`` runs it on
the schematic while you design.

The bench first finds the comparator's own threshold at the zero code by a
bisection of 13 decisions over +-80 mV about the tap's nominal threshold
(k x 12.5 mV), and prints its distance from the nominal one as ``offset_mv``.
It then sets the inputs 1 mV above and 1 mV below that threshold, and for each
sign measures the time from the clock input at VDD/2 to the rising output at
VDD/2, and the supply charge over one whole clock period from mid-reset to
mid-reset. ``tdec_ns`` is the worse of the two times and ``energy_fj`` the
larger charge times VDD. The overdrive is taken from the comparator's own
threshold because the untrimmed layout has a systematic offset of many
millivolts (case S2 of the design review), so 1 mV from the nominal threshold
would give the same decision for both signs. A threshold outside the search
range prints no figure, and the run fails.

Every transient limits its time step to 50 ps. In a 50 ns run of the
schematic at tt with four decisions, this changed tdec by 0.2 % and the energy
by 0.06 % against a 10 ps limit, at a quarter of the run time.

Offset bench
------------

``benches/flash_comparator/offset.sp`` is the bench named ``offset``. signoff
runs it on the extracted netlist once for each of 40 fixed-seed mismatch
samples at tt, at taps 0 and 31, and judges the mean - 3 sigma and the mean +
3 sigma of the printed ``residual_mv`` against +-1.5 mV. Each run is one
continuous transient at 80 MHz with 10 fF on each output. The four input pins
(vip, vin, vrp and vrn) are driven from ideal sources. The code and the
inputs change in the reset phase, 1.25 ns after a falling clock edge.

After a trim code change the threshold takes some clock periods to settle
(section Code-change wait), so the bench reads every threshold in the clocked
steady state. It runs ``settle`` clock periods (``.param settle=8``) at each new
code before it uses a decision there, and it starts with 2 x settle + 2
periods at the zero code. Eight periods bring the threshold within 0.5 mV of
its settled value after a change of up to 40 codes, but not always within the
0.1 mV that the bench's checks allow, so a run whose threshold still moves is
refused rather than read. A run takes 108 to 114 periods at tt (the sign-off
run of the tree of c6a13a2).

The signed code c runs from -63 to 63 (trim_sign high and magnitude c for
c > 0). A higher code adds current to side 1, so at the nominal threshold the
decision goes from outn to outp as the code rises. The search is a bisection
on the sign of that decision, and it ends with two neighbouring codes: the
lowest code that gives outp, whose threshold lies below the nominal one, and
the one below it. Each neighbour's threshold is then measured in full, one
after the other. The bench sets the code, runs the settling periods with the
input 0.1 mV past the nominal threshold on the side away from the neighbour's
threshold, and checks that the decision there still agrees with the code
search. It then gallops from 0.5 mV by four times until the threshold is
bracketed and bisects to 16 uV, with one clock period at each trial input. The
last neighbour is read a second time from its settling periods on, and the two
readings must agree within 0.1 mV. The nearer neighbour is kept.

The bench prints the residual (the middle of the kept bracket, with its sign),
``bracket_mv`` (half the bracket's width), ``trim_code``, ``clipped``,
``decisions`` and ``periods``. When even the end code leaves the decision at
the nominal threshold unchanged, the offset lies past the trim range,
``clipped`` is 1, and the residual at that end code is printed like any other.
A run prints no figure and says why when the decision 0.1 mV past the nominal
threshold disagrees with the code search, when the second reading moves by
more than 0.1 mV, when a threshold stays unbracketed, when a clock period has
no decision, when the search would pass its cap of 11 x settle + 150 periods,
and when the transient did not pause where the search set it, since ngspice
can ignore a ``stop`` and run on (case B1). signoff then counts the row as not
measured. Every measure is a maximum over a window, which cannot fail, so the
bench has no ``may_fail``.

``make offset-corners`` runs the same bench through ``signoff sim`` with 40
mismatch samples at tt, ss and ff, since signoff's own Monte Carlo runs at tt
only, and writes ``build/datasheet/offset_corners.csv``. A point beyond +-1.5 mV,
or with a run that printed no residual, must be named as 'CORNER, tap N' in the
row ``flash_comparator:spec:offset_trimmed`` of ``signoff/pending``, the only
key that the locked list of open items allows for this row. It runs outside CI.

Its run on the extraction of the tree of commit c6a13a2 (settle = 8) gave the
figures below. The tt and ss corners ran through ``make offset-corners`` (4
runs at a time, 3744 s and 3437 s beside the sign-off run and the other
studies); ff ran as the same command with ``--corners ff --jobs 2`` in a copy
of the tree, side by side (6185 s), and ``offset_corners.py --from`` judged
the three. In six runs the bench refused its figure (case T4): at tt, tap 31
the second reading at codes 54 and 31 crossed the nominal threshold; at ss,
tap 0 the threshold at code -8 moved by more than 0.1 mV after more settling;
at ss, tap 31 the second reading at code -8 crossed the nominal threshold and
the threshold at code 29 moved; at ff, tap 31 the second reading at code 15
crossed it. The runs that printed a residual lie within +-1.5 mV at every
corner and tap but ss, tap 31, where the mean - 3 sigma is -1.57 mV. All four
points stand in ``signoff/pending`` as not met.

.. list-table:: Residual offset after the trim search, drawn second cut (mV, of the runs that printed a residual)
   :header-rows: 1

   * - corner, tap
     - runs with a figure
     - mean
     - sigma
     - mean - 3 sigma
     - mean + 3 sigma
     - largest
   * - tt, 0
     - 40 of 40
     - -0.08
     - 0.19
     - -0.65
     - +0.50
     - -0.51
   * - tt, 31
     - 38 of 40
     - +0.02
     - 0.29
     - -0.86
     - +0.90
     - +0.65
   * - ss, 0
     - 39 of 40
     - +0.08
     - 0.30
     - -0.83
     - +0.98
     - +0.68
   * - ss, 31
     - 38 of 40
     - -0.03
     - 0.51
     - -1.57
     - +1.50
     - -1.24
   * - ff, 0
     - 40 of 40
     - -0.02
     - 0.34
     - -1.04
     - +1.00
     - +0.68
   * - ff, 31
     - 39 of 40
     - -0.02
     - 0.44
     - -1.35
     - +1.31
     - -1.17

Trim bench
----------

``benches/flash_comparator/trim.sp`` is the bench named ``trim``. It finds the
threshold at the zero code and at the end codes +63 and -63, at every corner
and at taps 0 and 31, and prints the systematic offset ``offset_mv`` (the
zero-code threshold against the nominal one), ``up_mv`` = T(0) - T(+63) and
``down_mv`` = T(-63) - T(0), where T(c) is the threshold at code c. Both rows
need at least 20 mV. A trim that works in its designed sense gives both
figures positive, and a swapped sign bit gives both negative. Each threshold
is found by a bisection of 15 decisions over +-512 mV about the nominal
threshold, which resolves 31.25 uV, in one continuous transient with one
unjudged decision after each code change (48 clock periods per run). A
threshold at the edge of the range, a decision that does not come, and a
transient that did not pause where the search set it print no figure. Each
end code is read within 16 clock periods of its change, while the DAC's bias
still settles (design review, case T3), so ``up_mv`` and ``down_mv`` lie below
the settled range. At tt,
tap 0 its zero-code threshold (-4.64 mV) agrees with the decision bench's
(-4.60 mV) within 0.05 mV, although one search runs continuously and the
other starts each transient from the operating point.

``benches/flash_comparator/trim_transfer.py`` measures the whole transfer,
code by code from -63 to 63, at tt at both taps, with the sign-off trim decks
and the same search. It writes ``build/datasheet/trim_transfer.csv`` and the
figure below, and lists every step where the threshold moves against the
code. It is not part of CI, because one transfer costs about 46 core-minutes.

Kickback bench
--------------

``benches/flash_comparator/kickback.sp`` is the bench named ``kickback``. It
drives each of vip, vin, vrp and vrn through 1 kOhm from its ideal source,
clocks the block at 80 MHz from an ideal source with 50 ps edges, loads each
output with 10 fF and holds the trim at the zero code. It finds the
comparator's own threshold by a bisection of 13 decisions, each a transient of
two decisions from the operating point whose second one is judged, as the
decision bench does. It then runs 1 mV above and 1 mV below that threshold,
each from the operating point, and measures the peak deviation of every pin
from its source over two whole clock periods after two warm-up periods.
``kick_mv`` is the largest of the eight peaks, so every pin is judged alone
and a common-mode kick counts in full. The per-pin peaks are printed beside it
(``kick_vip_mv`` and so on). Every run limits its time step to 20 ps, because
a 50 ps limit read the first cut's kick 14 % low at ff (33.0 mV against 38.4 mV
at 20 ps and at 5 ps). No figure is printed when the threshold lies outside
+-80 mV, when the comparator does not decide as expected in a measured period,
or when the clock shows no rising edge. A continuous transient was tried for
this bench and dropped, because its threshold search at ss, tap 31 ended where
the comparator still decided against the 1 mV overdrive.

Noise bench
-----------

``benches/flash_comparator/noise.py`` is the bench named ``noise``, a command
bench that signoff runs once for each corner and tap with the extracted
netlist. It works in six steps, each printed as it runs.

0. **Settled state.** The trim DAC's bias settles over tens of clock periods
   from the DC point (design review, case N3), so the bench first runs the
   comparator without noise, 40 periods of 80 MHz at a time with the input
   5 mV either side of the nominal threshold, each run from where the last
   ended, until no internal net moves by more than 0.2 mV between two periods
   at the same input (at most eight runs). Every later deck starts from the
   internal nets' levels at the last run's mid-reset through ``.ic``, and the
   bench writes them with its threshold to ``steady.json`` in its run folder,
   where the history bench reads them. On the drawn design one run
   settles every corner and tap (section Second-cut noise figures).
1. **Threshold.** The trim bench's search at code 0 gives the comparator's own
   threshold at 80 MHz.
2. **Operating point.** Two 80 MHz periods at that threshold. In the second
   decision, integration starts when the summing nodes have taken the latch
   sources' charge (their common level peaks within 2 ns of the clock edge)
   and ends when the latch nodes o1 and o2 part by a tenth of VDD. The
   instant halfway between is the noise operating point, because the input
   devices then carry their integration current and the latch has not yet
   taken over (design review, case C1). Every device's terminal voltages are
   read there, and an operating point of each extracted device line alone at
   those voltages gives its channel noise density (the kit's PSP ``sid``)
   and its gm.
3. **Clock.** Decisions run at the decision bench's 80 MHz. A faster noise
   clock (the same 6.25 ns evaluation phase after a reset of 4.5 ns, 93.0 MHz)
   was the bench's until paired runs with the same sources read it 5.6 to 13.6 %
   above 80 MHz at tt and ff (section Paired checks of the noise bench's
   savings), so it is now a study option (``--noise-clock``). The likely
   cause, which was not measured, is the weak precharge of the second cut's
   summing nodes, which after 4.5 ns leaves some of each decision in the next.
   A noiseless run at the
   bench's clock must end its third reset with the latch and output nodes (l1,
   l2, o1, o2, outp, outn) within 5 mV of the 80 MHz run's second, the summing
   nodes within 15 mV and their difference within 1 mV; otherwise the bench
   fails. At 80 MHz this compares two resets of the same clock.
4. **Sources.** Every device with a density of at least 1e-4 of the largest
   gets a source of white noise current across its channel, in a copy of the
   netlist. The current is drawn from a seeded generator every 50 ps, with
   variance density / (2 x 50 ps), starts and ends each window at zero, and
   runs straight between samples. Each window opens at the clock edge and
   lasts until 0.2 ns past the regeneration time of step 2, rounded up to
   50 ps, so nothing is injected during reset (case D4). The source is a
   behavioural voltage source that follows the running charge over 1 fF, a
   1 fF capacitor, and a current-controlled source that copies the
   capacitor's current across the channel. A behavioural source sets no
   breakpoints, and the charge through a capacitor is exact at every time
   step, so the noisy runs may step by more than the sample interval (case
   D2): by the largest of 200, 100 and 50 ps that leaves six steps between
   the end of charge sharing and regeneration (case B5), and at which one
   noiseless chunk of 25 decisions at 540 uV either side of the threshold
   decides every time with its input; otherwise the next smaller limit is
   tried, and the bench fails when none passes. The rule alone gave 200 ps
   at ff, tap 0 of the redrawn trim DAC (1.21 ns of integration), where
   noiseless decisions 1.6 mV from the threshold went the wrong way, and
   100 ps decided them all rightly. They integrate with Gear's method (case B4). Tied dummies, whose four
   terminals are one net, are left out of every deck: 26 of the first cut's
   89 extracted devices.
5. **Decisions and fit.** A pilot of 200 decisions (100 for the first cut's
   runs below) at 1 and 3 times the
   predicted noise (540 uV, the design's target) on either side of the
   threshold, widened four times up to twice where its fraction of ones
   cannot be fitted, gives a first sigma and threshold. Then 1,500 decisions
   alternate between 1.5 of that sigma above and below that threshold, and a
   probit fit of their fraction of ones gives sigma, printed as ``vn_uv``, with
   its standard error as ``vn_error_uv`` (``dahgm/probit.py``). Where a level
   of those 1,500 lies outside 1 % to 99 % of ones, the pilot and they are
   fitted together and the 1,500 are made again at the new levels. Decisions
   run in chunks of 25, each one ngspice run from the settled state and one
   warm-up period, with
   its own seed derived from the corner, the tap and the chunk; every
   source's points are searched at every time step, so a longer chunk costs
   more per decision. A chunk that ngspice stops with a time step too small
   is run again with the same sources by the trapezoidal rule, and then by
   Gear's method at a 50 ps step limit, before the bench fails; the bench
   prints how many were. A decision is the output that rises higher in its
   evaluation phase; more than 1 % of decisions with neither output past
   VDD/2 fail the run.

The bench also prints its clock, the count of fitted and of all noisy
decisions, and its cost per noisy decision in CPU seconds of ngspice. Its
options (``--sources trnoise``, ``--full``, ``--noise-clock``,
``--step-limit``, ``--only``, ``--scale``, ``--from-dc``, fewer decisions) serve the
checks below; with any of them it
prints its figure as ``vn_study_uv``, which signoff does not read.
``benches/flash_comparator/noise_study.py`` reruns one sign-off noise point with
such options. ``benches/flash_comparator/plot_noise.py`` draws the fraction of
ones with its fit from a run's ``noise_decisions.csv``.

``benches/flash_comparator/noise_pair.py`` compares the bench with one change
made (``--savings noise_clock netlist``) on the same source sequences. Each
side finds the threshold of 100 realizations of the noise by 12 halvings of a
bracket of six signed-off sigmas either side of the noiseless threshold, with
the realization's own sources at every step. Both sides draw with the same
seed per chunk of 25 realizations, the same windows and the same order of
devices (a device that only one side has draws after the others), and each
side's file holds a hash of every device's draws, so the comparison fails when
the sequences differ. The difference is the ratio of the two sides' sigmas,
less one, with a bootstrap error over the realizations. A change agrees when
the difference is within 2 % and the error is at most 0.5 %. Sigma from
thresholds is used because two fits of 1,500 paired decisions at two levels
resolve a 5 % change only to about 1.3 %, while a bisection of the same
sources resolves a change of the noise alone exactly. The sides of
``tests/test_noise_pair.py``, a behavioural comparator whose noise is scaled
by 1.05, read 5.06 % when run on 41eab34.

Layout
------

``layout/flash_comparator.py`` draws the block from the same design file, with
the shared pieces of ``layout/common.py`` (device placement, guard rings,
matched rows, common-centroid quads, vias and labels). The two input quads sit
at the bottom centre, the signal pair below the reference pair, each in two
rows of A B B A and B A A B with a dummy at both ends of every row. Each input
device is drawn with its own width, and a narrower unit keeps its gate edge in
line with the rest of its row. The four input devices must have the same length
and the same number of units, or the script stops with an error.

The trim DAC's units sit beside the quads in two columns of rows, each row of
two four-finger pieces with a dummy at both ends, with their bit switches on the
same side. Side 1's column also holds the bias stack's three diodes, the
pass gate's diode and the four MOS capacitors, with the PMOS mirror and the
pass gate's capacitor in an n-well ring at its top. Side 2's column holds the
replica, its load diode and the divider's NMOS devices, with the divider's
PMOS devices in an n-well ring at its top. Seven tracks under the quads (vb,
vc, dac, vp, pd, vrp and vrn) join the two columns. Above the quads are
the row of the tail, stop and tail switch (on the common source node) with
the NOR's NMOS and the tail-switch inverter, then a mirrored row with the
clamps, trim cascodes, keep-alive units and sign switches, a PMOS row with the
pass devices, the precharge devices, the NOR's PMOS and the tail-switch
inverter's PMOS, and the core row of output, isolation and latch NMOS with the
clock buffer and the sign inverter in the middle. The latch and reset PMOS row
sits in an n-well ring at the top. A continuous p+ guard ring on vss surrounds
all NMOS devices, and a small closed p+ tap ring on each rail of the centre
keeps every device within the kit's latch-up distance of a tap. Side 1 (s1,
l1, o1, outp and their clamp, cascode, pass device and sign switch) is the
mirror image of side 2 about the vertical axis. All ports are labelled on
metal in the top cell. signoff gives the block an area of 2260 um2 (45.54 um
by 49.63 um) with DRC clean and LVS matched (the sign-off run named in section
Second-cut design record). The first cut was 15.99 um by 27.77 um, without the DAC,
its bias and the precharge and stop devices.

Guard rings
-----------

Each ring is a band of diffusion 0.30 um wide, one contact wide, with Metal1
over the whole band and 0.16 um contacts on its centre line. A contact sits on
every corner of the centre line, and each side is split into the whole number
of pitches nearest 0.36 um, which keeps every pitch between 0.34 um (the
contact spacing rule) and 0.38 um. A side too short to split so grows, the
p+ ring downwards and the n-well ring upwards, and neither ring of the flash
comparator needed to. The first cut placed the contacts of each side on their
own, which left up to 0.52 um of the centre line without a contact at the
corners (the guard-ring check on the layout of 4522e88). Only the contacts
moved: ``signoff extract`` gave the same netlist, line for line, from this
layout and from that of 4522e88.
The rings of the flash comparator are:

.. list-table::
   :header-rows: 1

   * - Ring
     - Net
     - Outer size (um)
     - Width (um)
     - Contacts
     - Largest gap (um)
     - Encloses
   * - p+ ring (diffusion under pSD)
     - vss
     - 14.99 x 22.965
     - 0.30
     - 208
     - 0.200
     - all 76 NMOS gates, dummies included
   * - n-well ring (n+ diffusion in the n-well)
     - vdd
     - 15.51 x 3.975
     - 0.30
     - 104
     - 0.210
     - all 13 PMOS gates

The figures are those that ``make rings`` printed on the commit that added this
section.

The kit's DRC passes an open ring, so the project checks the rings itself.
``layout/guard_rings.py`` is a KLayout script that ``make rings`` runs with
``$PYTHON_EXE`` on the GDS of every block, and ``make`` runs it before
sign-off, so CI runs it too. It reads the top cell (or the cell named with
``--top``) and takes the rings from the drawn layers. A p+ ring is diffusion
under pSD outside the n-well, an n-well ring is diffusion inside the n-well
without pSD, and poly across either cuts it. An NMOS gate is poly over
diffusion outside the n-well, and a PMOS gate is poly over diffusion inside
it. The check prints each ring it finds with its outer size, its contacts and
its largest contact gap, and it fails when:

- a ring's diffusion does not close. It prints the diffusion's outline and,
  for a gap of up to 1 um, where the ring is open.
- an NMOS gate lies outside every closed p+ ring, or a PMOS gate outside every
  closed n-well ring.
- a ring is narrower than 0.30 um anywhere.
- two neighbouring contacts leave more than 0.22 um of the centre line
  between them, which for 0.16 um contacts is a pitch of more than 0.38 um.
  The centre line is taken 0.15 um outside the ring's inner edge.
- the GDS is missing or cannot be read, or it has no single top cell and none
  is named.

``tests/test_guard_rings.py`` runs the check on small layouts that
``tests/cases/guard_rings/make_cases.py`` writes (the GDS files are not
committed): closed rings with their contact counts worked out by hand, an
opening of one grid step, poly across the ring, a ring with its implant cut,
an NMOS device outside the ring on each side in turn, a PMOS device outside
its ring, a missing contact, a gap at the limit and one 5 nm past it, a ring
5 nm too narrow, unequal gaps in both orders, and missing, garbled, empty
and ambiguous files.

Figures
-------

The figures below come from the decision bench. The schematic figures were
printed by ``signoff sim signoff/flash_comparator.toml decision --schematic``,
and the extracted figures by the sign-off run of ``make``, both on the commit
that added this table. signoff's verdict for that run was SIGNOFF OPEN, with
drc, lvs, pex, lock and rebuilt passing.

.. list-table::
   :header-rows: 1

   * - Corner, tap
     - tdec (ns), schematic
     - tdec (ns), extracted
     - energy (fJ), schematic
     - energy (fJ), extracted
     - systematic offset (mV), extracted
   * - tt, 0
     - 1.35
     - 2.24
     - 85.4
     - 130.8
     - -4.6
   * - tt, 31
     - 1.29
     - 2.16
     - 86.8
     - 133.6
     - -13.3
   * - ss, 0
     - 2.21
     - 3.95
     - 67.0
     - 102.8
     - -4.9
   * - ss, 31
     - 2.37
     - 4.18
     - 68.2
     - 105.2
     - -19.8
   * - ff, 0
     - 0.91
     - 1.43
     - 109.6
     - 163.7
     - -4.9
   * - ff, 31
     - 0.78
     - 1.26
     - 111.0
     - 166.5
     - -9.0

The limits are 3 ns and 150 fJ. On the schematic both rows are met at every
corner and tap. After extraction the decision time fails at ss and the energy
fails at ff, and both stand in ``signoff/pending`` (design review, case S5).
The extracted netlist carries 84 fF of wiring capacitance, of which 12.9 fF and
12.5 fF are on the summing nodes, 18.3 fF on the common source node and
10.7 fF on the internal clock.

Offset, trim and kickback figures
---------------------------------

The figures below come from the sign-off run of CI on a clean clone of the
commit that added these benches (07156a8). The whole CI run took 779 s on 8
cores, of which the spec check took 190 s and the faults check 220 s. The first cut's trim is the one that
design review case T1 (S2 in the project's table) describes, so the offset and
kickback rows fail and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Corner, tap
     - systematic offset (mV)
     - up_mv
     - down_mv
     - kick_mv
   * - tt, 0
     - -4.64
     - 241.1
     - 237.6
     - 21.8
   * - tt, 31
     - -13.30
     - 199.6
     - 165.5
     - 25.2
   * - ss, 0
     - -4.48
     - 166.5
     - 161.1
     - 10.2
   * - ss, 31
     - -20.02
     - 150.0
     - 132.0
     - 12.1
   * - ff, 0
     - -4.92
     - 295.1
     - 294.0
     - 38.4
   * - ff, 31
     - -9.02
     - 251.2
     - 191.1
     - 43.4

The trim rows are met with a wide margin, but the range is all the first cut's
trim has. The transfer at tt (``build/datasheet/trim_transfer.csv``, drawn
below) steps by -23.0 mV from code 0 to code 1 and by 23.0 mV to code -1 at
tap 0, and by -24.5 mV and 22.6 mV at tap 31. It moves back at 17 of the 63
steps in each direction at tap 0 and at 31 at tap 31, by up to 113 mV (code 31
to 32, tap 0). Its end codes give the same thresholds as the trim bench. The residual offset of the 40 samples is -41.2 mV (mean - 3
sigma) to 17.8 mV (mean + 3 sigma) at tap 0 and -418 mV to 427 mV at tap 31,
against +-1.5 mV. At tap 31, 19 of the 40 samples lie past an end code. The
raw offset at the zero code, measured again for each sample by
``plot_offset.py``, has a sigma of 26.7 mV at tap 0 and 137 mV at tap 31
(means -9.4 mV and 3.4 mV), far above the 7.7 mV and 10.9 mV that the
mismatch of the four input devices gives. The first cut integrates so little
charge (case S3) that the mismatch of the latch and isolation devices
dominates, most of all at tap 31. Many residuals at tap 0 print as -20 mV,
the middle of the bracket of 8 to 32 mV that seven decisions reach when both
neighbouring codes lie far from the threshold. Every
pin kicks by more than the 5 mV limit at every corner, worst on vrp, about
0.25 ns after the rising clock edge and of the same sign on all four pins
(design review, case K1).

.. figure:: flash_comparator/offset_histogram.png

   Raw offset at the zero code and residual offset after the trim search, 40
   samples at tt, taps 0 and 31 (``benches/flash_comparator/plot_offset.py``).
   The raw offset of each sample is measured again on the same seed with the
   trim bench's search at the zero code.

.. figure:: flash_comparator/trim_transfer.png

   Threshold against trim code at tt, taps 0 and 31
   (``benches/flash_comparator/trim_transfer.py``).

.. figure:: flash_comparator/kickback_tt.png

   Deviation of each pin from its source at tt, tap 0, 1 mV above and below
   the threshold (``benches/flash_comparator/plot_kickback.py``).

``make datasheet`` redraws the three figures from the last sign-off run in
``build/signoff/flash_comparator``. The figures above were drawn from the CI
run named above.

In that run the offset row's 80 runs took about 137 s of wall time on 8 cores,
shared with the other benches, and the halved_input_device fault's run of the
same row took 209 s with 4 runs at a time, beside the shorted_isolation
fault. At about 0.7 s of one core per clock period, the offset row costs about
14 core-minutes, and its fault as much again.

CI was also run once on a clean clone of 3d6c5df held to two cores
(``taskset -c 0,1``), before the noise bench. The whole run took 2136 s, of
which the sign-off took 1644 s (spec check 717 s, faults check 922 s) and 43.8
core-minutes. The architecture's plan gives the flash comparator's sign-off
60 core-minutes, of which the noise row takes 40, so everything else has 20;
without a noise bench the sign-off already took 43.8. The section on noise
figures gives the two-core run with the noise bench.

Noise figures
-------------

The figures below come from the sign-off of CI on a clean clone of dad7bd2,
held to two cores (``taskset -c 0,1``). The noise row fails at every corner and
tap and stands in ``signoff/pending``: the first cut integrates about 2 fC per
side where the row needs 10 to 14 fC (design review, case S3). The signed-off
figure uses the seeded charge-driven sources of step 4, not trnoise. The
operating point is the instant of step 2, after the clock edge.

.. list-table::
   :header-rows: 1

   * - Corner, tap
     - vn (uV)
     - fit error (uV)
     - integration (ns after the edge)
     - operating point (ns)
     - step limit (ps)
     - end of reset: latch / summing (mV)
     - noisy decisions
     - cost (s per decision)
     - ngspice CPU (s)
     - wall (s)
   * - tt, 0
     - 1118.38
     - 37.42
     - 0.595 to 2.195
     - 1.395
     - 200
     - 0.00 / 6.73
     - 1600
     - 0.2408
     - 402
     - 416
   * - tt, 31
     - 4332.79
     - 203.61
     - 0.535 to 2.025
     - 1.280
     - 200
     - 0.00 / 1.93
     - 1600
     - 0.2752
     - 459
     - 475
   * - ss, 0
     - 1907.06
     - 69.13
     - 0.965 to 3.525
     - 2.245
     - 200
     - 0.02 / 2.40
     - 1600
     - 0.2685
     - 450
     - 473
   * - ss, 31
     - 8372.04
     - 281.35
     - 0.935 to 3.585
     - 2.260
     - 200
     - 0.02 / 9.82
     - 1700
     - 0.2552
     - 450
     - 475
   * - ff, 0
     - 783.38
     - 28.87
     - 0.395 to 1.385
     - 0.890
     - 100
     - 0.00 / 1.13
     - 1600
     - 0.2470
     - 414
     - 424
   * - ff, 31
     - 2350.88
     - 79.59
     - 0.365 to 1.155
     - 0.760
     - 100
     - 0.00 / 0.48
     - 1600
     - 0.2641
     - 438
     - 447

The whole CI run took 3746 s on two cores: environments 85 s, tables 280 s,
tests 145 s, sign-off 3151 s (spec check 2174 s, faults check 971 s, 93.7
core-minutes), report 62 s and cost 19 s. That is 2.4 minutes past the 60
minutes that CI may take on a two-core machine, so the budget is not met and
stands open (design review, case D6). The six noise runs took 2613 s of one
core in ngspice (43.6 core-minutes, against the 40 that the architecture plans
for them), and the rest of the sign-off about 50 core-minutes, against the 20
planned: the offset row's 80 runs are made twice, once more under the
halved_input_device fault, and the faults check rebuilds and checks both
patched copies. The slowest noise run took 475 s of wall time (ss, tap 31 and
tt, tap 31), and the bench's ``minutes`` is 20.

Once the guard-ring check and the cut_guard_ring fault had joined CI, a
clean-clone ``.ci/run`` of dbea108 held to two cores (``taskset -c 0,1``,
beside a CI run of the same commit on the other six cores) took 3413 s:
environments 100 s, tables 364 s, tests 150 s, netlists 3 s, layouts 3 s,
sign-off 2722 s (spec check 1960 s, faults check 758 s, 81.1 core-minutes),
report 55 s and cost 16 s. That is within the 60 minutes, so
``signoff/pending`` holds no ``ci:two_core_run`` row. The six-core run took
1728 s (sign-off 1170 s, 86.5 core-minutes). The guard-ring check adds about
a second to ``make`` and the cut_guard_ring fault about 5 s to the faults
check, far less than the spread of sign-off times between runs on this
machine, which is up to 30 %. The 333 s that the whole run gained against
dad7bd2 therefore come from that spread, not from a change of what CI runs.

Each run made 1,500 fitted decisions after its pilot; "noisy" counts the pilot
and any rerun of the fitted decisions as well. The cost is CPU seconds of
ngspice per noisy decision; the wall time is the bench's, while signoff ran
other benches on the second core. The end-of-reset columns give the largest
difference from the 80 MHz run among the latch and output nodes and among the
summing nodes; the summing nodes' difference from each other agreed within
0.001 mV everywhere.

The checks below ran outside CI with ``benches/flash_comparator/noise_study.py``
on the sign-off folders of the CI run of 55af57b, whose extracted netlists are
those of the run above. Each made 1,500 fitted decisions after a pilot of 100.
Their noise is not the sign-off's: ``noise_study.py`` takes the seed from the
header's ``.option seed`` where signoff passes a seed of its own, so each check
is an independent draw, and its difference from the sign-off is judged against
the two fit errors combined. They ran with the bench of 6e4d570 and the trnoise
sample interval of dad7bd2; the rest of what dad7bd2 changed (the rule for the
step limit, the narrowing pilot and the fit's step halving) does not act on
them: each ran at tt or ss, where the rule gives the 200 ps they used, or with
its step limit given, no pilot needed narrowing, and the committed fit gives
the same figures from their decision files.

.. list-table::
   :header-rows: 1

   * - Check
     - Corner, tap
     - vn (uV), check
     - vn (uV), sign-off
     - difference against the two errors combined
   * - trnoise sources of the same densities, gated to the same windows, with
       a sample interval of 49.99 ps (a 50 ps grid put trnoise's breakpoints
       on the clock edges, and the run stopped at its first edge)
     - tt, 0
     - 1099.40 +- 41.38
     - 1118.38 +- 37.42
     - -0.34
   * - all 89 extracted devices, the 26 tied dummies kept
     - tt, 0
     - 1191.45 +- 41.41
     - 1118.38 +- 37.42
     - +1.31
   * - the decision bench's 80 MHz clock
     - ss, 31
     - 8201.27 +- 382.30
     - 8372.04 +- 281.35
     - -0.36
   * - a 50 ps step limit
     - ff, 31
     - 2096.14 +- 69.79
     - 2350.88 +- 79.59
     - -2.41
   * - a 50 ps step limit
     - ff, 0
     - 817.32 +- 31.87
     - 783.38 +- 28.87
     - +0.79

The difference is the check's figure less the sign-off's, divided by the root
of the sum of the two squared errors. The trnoise sources, the full netlist
and the 80 MHz clock agree within 1.3 combined errors. The step limit was first
200 ps everywhere. At ff, tap 31, whose integration lasts 0.79 ns, that read
2420.49 +- 85.48 uV in a CI run of 6e4d570 (stopped after its noise runs), 2.9 combined errors
above the 50 ps check, and the bench now takes the largest of 200, 100 and
50 ps that leaves six steps in the integration (case B5): 100 ps at both ff
points and 200 ps elsewhere, so the tt and ss figures did not change. A 100 ps
check at ff, tap 31 read 2149.93 +- 71.44 uV, 0.5 combined errors from the
50 ps check, but the signed-off 100 ps run above reads 2350.88 +- 79.59 uV, 1.9
combined errors above that check and 2.4 above the 50 ps one. The runs at ff,
tap 31 spread more than their fit errors, and whether the step limit or chance
makes the difference is not settled; the figure is four times the limit either
way. At ff, tap 0 (0.99 ns of integration) the 200 ps run of that CI run read
788.42 +- 28.56 uV, against 817.32 +- 31.87 uV at 50 ps.

The 80 MHz run also shows how far the summing nodes wander by themselves: its
third reset ended 9.84 mV from its second at ss, tap 31, close to the 9.82 mV
by which the noise clock's reset differs from it there. The 15 mV allowed for
the summing nodes is about that wander and half as much again.

.. figure:: flash_comparator/noise_tt.png

   Fraction of ones against the input level at tt, tap 0, with the probit fit
   of the 1,500 fitted decisions and the pilot's four levels
   (``benches/flash_comparator/plot_noise.py``, from the CI run named above).

Planted faults
--------------

Two planted faults guard the offset and kickback rows, and a third guards the
guard rings. Each is a patch in ``tests/faults/`` that signoff applies to a
copy of the project. The build of the first two remakes the netlist and the
layout and copies the netlist to ``cells/``, because LVS reads the committed
schematic. The third remakes the layout and runs ``make rings``, which must
fail and print ``FAIL open p+ ring``.

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - Must fail
   * - halved_input_device
     - halves the width of ``input_p`` (vip) in the design file, so both the
       schematic and the layout carry four units of 0.5 um
     - spec:offset_trimmed
   * - shorted_isolation
     - joins drain and source of both isolation devices (s1 with l1, s2 with
       l2) in the generator and with a Metal1 strap in the layout
     - spec:kickback
   * - cut_guard_ring
     - opens the p+ ring's diffusion a quarter of the way along its bottom
       side, from 0.07 um past one contact to 0.07 um short of the next but
       one, and takes out the contact between, leaving the implant and the
       Metal1 whole
     - the guard-ring check (``make rings``)

The kit's DRC passes the cut ring. On a copy of the project with the
cut_guard_ring patch applied, ``signoff run signoff/flash_comparator.toml
--only drc,lvs`` found no violation and matched all 51 devices and 16 ports,
because the ring still joins vss through its Metal1. The guard-ring check on
the same copy printed ``FAIL open p+ ring: diffusion (-7.495, -0.950; 7.495,
22.015) um does not close, open at (-3.970, -0.950; -3.555, -0.650) um``, an
opening of 0.415 um, and found none of the 76 NMOS gates inside a closed p+
ring. In the CI runs of dbea108 on six and on two cores, signoff's faults
check counted the fault as caught, because ``make rings`` exited with 2 and
printed ``FAIL open p+ ring``.

The first two patched copies are DRC and LVS clean. signoff counts a fault as
caught only where its row passes without it. The second cut misses the offset
row, since its runs are not all measured (section Offset bench), so
halved_input_device cannot be caught and stands in ``signoff/pending``. The
second cut misses the kickback row, so shorted_isolation cannot be caught and
stays listed there. The patches were
redrawn against the second cut's generators, and on a copy with
shorted_isolation applied LVS matches, with l1 and l2 merged into s1 and s2 in
both views.

Predictions
-----------

``dahgm report flash_comparator`` (``make report``, run by CI after sign-off)
predicts the offset, trim and kickback rows from the design file and the gm/ID
tables, reads the signed-off points from
``build/signoff/flash_comparator/spec/values.csv`` and prints prediction,
figure and error for every point. A prediction more than 30 % from its figure
is a miss and must stand in ``signoff/pending`` as
``predict:flash_comparator:ROW/CORNER/TAP``. The report fails on an unlisted
miss, on a listed point that no longer misses, on a prediction with no
signed-off point that the pending list does not name, and on a missing or
unreadable file. The offset row is
predicted at tt only, as the pair mean - 3 sigma and mean + 3 sigma, and the
pairs are matched by sign. The first cut's models, described here, predict
the offset, trim and kickback rows of the first cut; the second cut's are in
section Second-cut models.

The models are first-order analyses of the drawn first cut
(``dahgm/predict.py``). Each reads its currents and capacitances from the
table of its device's finger width, at the device's bias point. The trim
branches that the bisections of the threshold search meet again are worked
out once, and each table blends its two neighbouring lengths once per length,
so all the predictions of the three corners took 2.6 s of wall time held to
two cores (3.0 s of processor time), where the report step of CI had taken 55
to 73 s. The predictions were the same to the last digit before and after
that change, on the same tables.

.. list-table::
   :header-rows: 1

   * - Row
     - Model
   * - trim_up, trim_down
     - The summing nodes start from the level that the latch sources' charge
       gives them when the isolation devices open. The tail, the input devices
       and the conducting trim branches (each a trim device in series with its
       switch) then share the tail current, and each side must remove its
       charge down to the common source. The threshold at a code is the input
       at which both sides take the same time.
   * - offset_trimmed
     - Pelgrom mismatch of the four input devices with the kit's coefficients
       and the width and length spreads, a uniform trim step equal to the mean
       of the steps to codes +1 and -1, and the mean square of what the trim
       range leaves of a normal raw offset. The systematic offset is taken as
       zero.
   * - kickback
     - The summing node's jump, over the internal clock's rise time and the
       isolation device's charge-sharing time, coupled through the input
       device's gate-to-drain capacitance at VDS = 0 into 1 kOhm and the gate's
       own capacitance.

In the run named above the kickback predictions fall within 19 % of the
figures at every corner and tap. The trim predictions miss at 9 of 12 points
and the offset pair misses at both taps. The trim model counts the trim
devices' current and capacitance but not the channel charge through which the
drawn trim acts (case T1), so its end-code figures swing from 33 mV to 429 mV.
The offset model counts only the input devices' mismatch, takes a uniform
step and no systematic offset, and does not see that the end codes do not
reach at tap 31. Every miss stands in
``signoff/pending`` with both numbers.

Threshold history
-----------------

``benches/flash_comparator/history.py`` (``make history``, run by CI after
sign-off) measures the comparator's threshold after two ones and after two
zeros, with no noise sources, on the extracted netlist of the last sign-off at
every corner and tap. The third cut's budget for the difference is 0.1 mV,
because the noise bench reads a threshold that follows the last decisions as
noise. Each threshold is one ngspice run of ``history.sp``, one continuous
transient at 80 MHz with the trim at code 0 that starts from the noise bench's
settled state (``steady.json`` in the noise run's folder) and searches a
window of 0.25 mV either side of the noise bench's settled zero-code
threshold. Each trial takes three clock periods: two at 1 mV beyond the trial
level in the sense asked, whose decisions must go that way, then one at the
trial level. The search first checks that the window's top gives a one and
its bottom a zero, widening an end four times where it does not (up to
16 mV), and then halves the window until it is 20 uV wide or less; the
threshold is the middle of the last bracket. An evaluation with neither
output past VDD/2 is an error of the bench, never a decision (design review,
case x1), and so is a conditioning decision that goes the other way or a
bracket that does not close in 60 periods. The two runs of a point go side by
side, each on one thread.

The step fails on any error, on a point past the budget that
``signoff/pending`` does not list as ``history:flash_comparator:CORNER/TAP``,
and on a listed point within the budget. ``tests/test_history_bench.py``
runs it on a behavioural comparator whose threshold moves by a set amount
with its last decision: 70 uV in either sense passes (78.1 uV measured), 130
uV fails unless listed (140.6 uV measured), and a comparator that never
decides, a threshold outside the search, a missing or garbled settled state,
a netlist that ngspice refuses and a missing pending list each fail.

On the sign-off decks of the tree of c6a13a2 (``history.py --signoff`` on a
copy of the sign-off's noise runs, while the sign-off's faults check ran) it
printed, with each threshold resolved to 15.6 uV:

.. list-table::
   :header-rows: 1

   * - Corner, tap
     - After two ones (mV)
     - After two zeros (mV)
     - History (uV)
   * - tt, 0
     - +4.9453
     - +4.9141
     - +31.2
   * - tt, 31
     - +7.1016
     - +7.0703
     - +31.2
   * - ss, 0
     - +5.2734
     - +5.2422
     - +31.2
   * - ss, 31
     - +6.8672
     - +6.8359
     - +31.2
   * - ff, 0
     - +4.9297
     - +4.9141
     - +15.6
   * - ff, 31
     - +7.4297
     - +7.4141
     - +15.6

Every point lies within the budget (at most 31.2 uV, at tt and ss).
The twelve runs took 3.98 core-minutes of ngspice and 111 s on eight cores,
beside other runs. A longer run of one decision moves the threshold further
(section Code-change wait), which this bench does not measure.

Hot bench
---------

Sign-off runs ff devices only at -40 C. ``benches/flash_comparator/hot.py``
(``make hot``, run by CI after the history bench) runs ``hot.sp`` on the
extracted netlist of the last sign-off with ff devices and bcs passives at
1.32 V and 125 C, at taps -31, 0 and 31, each tap in one ngspice run on one
thread. Each of vip, vin, vrp and vrn is driven through 1 kOhm, the clock is
the benches' ideal 80 MHz source, the trim is at code 0 and each output
carries 10 fF. One continuous transient takes eight decisions: 25 mV above
and below the tap's threshold (vrp - vrn), 60 mV above and below it, -0.45 V
and +0.45 V across the input pair, and 25 mV above and below the threshold
again, each input set in the reset phase 1.25 ns after a falling clock edge.
Each decision must go the input's way with its outputs at full levels 25 ps
before the clock falls: the higher above 0.9 VDD and the lower below 0.1 VDD.
The step fails on any wrong or short decision and on any ngspice error or
missing figure.

``tests/test_hot.py`` checks the judgement at levels 1 mV either side of each
bar, on both sides, and on outputs that are both low; a garbled, missing or
repeated figure, a missing netlist, a missing kit and a missing ngspice each
fail. It runs the deck on a
behavioural comparator whose winning output rises to a set fraction of VDD:
the outputs read that fraction of 1.32 V and 0 V within 2 mV at taps -31 and
31, every decision follows the input's sign, and 0.92 VDD passes while 0.88
VDD fails.

On the extraction of the tree of commit c6a13a2 (``signoff run
signoff/flash_comparator.toml --only drc,lvs,pex``) it printed all 24
decisions right: the higher output ended each evaluation at 1.317 to 1.320 V
and the lower at 0.000 V. The three runs took 45 s of one core, 30 s of wall
time beside the sign-off run.

Cost per decision
-----------------

``benches/flash_comparator/cost.sh`` reruns the sign-off decision deck at tt,
tap 0 on the extracted netlist on one core and divides the CPU time by the 30
decisions it simulates. CI runs it after sign-off. For the layout in this
datasheet it printed 0.763, 0.886, 0.673, 0.467, 0.488 and 0.567 s per
decision in six runs outside CI, and 0.739, 0.588, 0.444 and 0.672 s in four CI
runs of clean clones. CPU seconds on this virtual machine follow the host's load,
so the cost is about 0.45 to 0.9 s per decision (0.476 s for the schematic in
one run). The extracted netlist holds 89 devices, the 38 dummies among them,
against 51 in the schematic.

A noisy decision of the noise bench costs less than one of the decision bench,
although it carries up to 38 noise sources: its clock period is 7.75 ns
instead of 12.5 ns, it leaves out the 26 tied dummies, and it steps by up to
200 ps (100 ps at ff) instead of 50 ps. The noise figures above give its cost
in the two-core CI run: 0.24 to 0.28 s of one core per noisy decision. Before
the sources were driven by charge, runs of 40 decisions outside the repository
at ss, tap 31 with 38 sources and a 50 ps step limit cost 1.12 s of one core
per decision with piecewise-linear current sources (which set a breakpoint at
every point) and 0.46 s with behavioural current sources (which set none but
need steps of at most 50 ps) on the 80 MHz clock, and 1.07 s and 0.26 s on a
7 ns clock.
