gm/ID tables
============

The sizing reads every device figure from gm/ID tables that dahgm builds from
ngspice sweeps of sg13_lv_nmos and sg13_lv_pmos with the kit's PSP models
(cornerMOSlv). A table holds one device, one finger width, one process corner
and one temperature. You look a device up by its gm/ID, length, VDS and VSB,
and a switch by its VGS.

Building the tables
-------------------

Run ``make lut`` from the repository root, or ``dahgm lut`` in the ``.venv``
environment. The command writes 84 tables to ``build/lut/``.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
   * - device
     - sg13_lv_nmos, sg13_lv_pmos
   * - finger width
     - 0.15, 0.3, 0.5, 1, 2 and 5 um, one finger; the capacitances again with
       three fingers
   * - corner
     - tt, ss, ff, sf and fs at 27 C, ss at 125 C, ff at -40 C
   * - L
     - 0.13, 0.18, 0.26, 0.36, 0.5, 0.75, 1.0, 1.5, 2.0 and 3.0 um
   * - VGS
     - 0 to 1.32 V in 20 mV steps
   * - VDS
     - 0 to 1.32 V in 60 mV steps
   * - VSB
     - 0 to 1.2 V in 0.2 V steps
   * - VGS and VDS of the three-finger sweep
     - 0 to 1.32 V in 60 mV and 120 mV steps

Each sign-off corner has a table at its own process and temperature (tt at
27 C, ss at 125 C and ff at -40 C). A file is named after its device, finger
width, corner and temperature, for example ``sg13_lv_nmos_w5-tt-27C.npz`` or
``sg13_lv_pmos_w0.3-ff-n40C.npz``.

The sweep deck is ``dahgm/sweep.sp``. There are two ngspice runs for each
device, finger width and corner: one of every quantity with one finger and
one of the capacitances alone with three fingers of the same width on the
coarser grid of VGS and VDS (section Stored quantities), 168 runs in all, so
the kit's library is read twice per table. Its control block loops over the lengths and, inside them,
over the VSB values. For each pair it sets the length with ``alterparam`` and
``reset``, sets the bulk source with ``alter``, sweeps VGS inside VDS with a
DC analysis and appends the slice to the run's raw file. Each run uses one
thread and has its own folder under ``build/lut/runs/``, and the runs go side
by side on every core that the process may use (``--jobs N`` sets another
count). A line is printed as each table is written, and a run folder is
removed once its results are read.

A looped run can go wrong and still exit 0: ngspice skips an ``alterparam``
with a misspelt name and repeats the previous slice, and an aborted analysis
leaves a short or missing slice. The build therefore fails a table, names its
``ngspice.log`` and keeps the folder, when:

* ngspice exits with an error status,
* a line of the log contains ``error``, ``abort`` or ``skipped``,
* the raw file holds a different number of slices than the grid, or a slice
  with a different number of points, or
* a slice's instance length or width (read from the instance as
  ``@n.x1.nsg13_lv_nmos[l]`` and ``[w]``) or its bulk voltage differs from
  what the loop set at that step.

The bulk is set with ``alter`` after the ``reset`` rather than through a
parameter expression, because the expression ``{-1*vsb}`` gave bulk values
that differed in their last bits from the literal ones, which moved the
leakage points at VGS = 0 by up to 2.3e-8 relative.

Every table is keyed by a hash of the kit's model files (``cornerMOSlv.lib``,
``sg13g2_moslv_mod.lib``, ``sg13g2_moslv_parm.lib`` and the PSP OSDI
libraries), the sweep deck and the grid with the three-finger sweep's finger
count and steps. ``dahgm lut`` sweeps only the
tables whose key has changed or whose file is missing or unreadable, so a
second ``make lut`` finishes in about a second.

The tables step of ``.ci/run`` prints the build time. The budget is
6 minutes on a 2-core machine. Before the three-finger sweep, a whole build of
the 84 tables on the 8 cores of this machine took 86 s of wall time and 650 s
of processor time, about 7.7 s for each table, and held to two of them
(``taskset -c 0,1 dahgm lut``) 368 s of wall time, 8 s past the budget; both
builds gave equal tables. The build with one run per length and VSB took
359 s for its 28 tables on two cores in the CI run of 61776ec. The
three-finger sweep has 276 points per slice against the one-finger sweep's
1541, and for one table (PMOS, 5 um, ss, 125 C) it took 1.0 s of wall time
against 4.6 s. With both sweeps, a whole build of the 84 tables on the 8
cores of this machine took 81 s of wall time and 624 s of processor time
(``dahgm lut`` in the working tree of 41a24de with this change), and held to
two of them (``taskset -c 0,1``, on otherwise idle cores) 252 s of wall time
and 504 s of processor time, within the budget; both builds gave equal
tables, array for array.

The looped build gives the same tables as one run per length and VSB. For the
5 um NMOS table at tt, the looped build equalled the per-run build of
4522e88 bit for bit in every slice but those at VSB = 1.2 V. There the
per-run deck's netlist literal ``-1.2`` reads as -1.2000000000000002 V while
``alter`` reads it as -1.2 V, and the leakage points at VGS = 0 and
L = 0.13 um moved by up to 7.7e-8 relative (all points above a millionth of
each quantity's largest value agree within 2e-10). With the bulk of that
slice set to -1.2000000000000002 V as well, all 70 slices were equal bit for
bit. ``test_batched_build_equals_per_run_build`` in
``tests/test_lut_sweep.py`` holds a small table (two lengths, VSB of 0 and
1.2 V) equal within 1e-9 relative to per-run decks that set the bulk the same
way.

Stored quantities
-----------------

Every point holds the quantities below. All but VTH are divided by the
sweep width, so they are per um of width. PSP reports PMOS currents,
conductances and voltages as magnitudes, and the tables store them so.

.. list-table::
   :header-rows: 1

   * - Key
     - Quantity
   * - ID, GM, GDS, GMB
     - drain current and small-signal conductances
   * - VTH
     - threshold voltage
   * - SID
     - white drain-current noise density (A^2/Hz per um)
   * - CGG, CGS, CGD
     - gate capacitances, overlaps included, of one finger
   * - CDD, CSS
     - drain and source capacitances with the gate overlap, junction left
       out, of one finger
   * - CJD, CJS
     - drain and source junction capacitances of one finger
   * - DEVICE_CGG to DEVICE_CJS
     - the part per device of each capacitance, per um of finger width, on
       the three-finger sweep's coarser grid (VDS_CAP and VGS_CAP)

The PSP model's operating-point capacitances leave out the gate overlap, which
it reports apart as cgsol and cgdol. At 5 um and minimum length the
operating-point cgg is 1.9 fF against 8.1 fF from an AC analysis, so the
tables add the overlaps to every gate, drain and source capacitance.

No capacitance is proportional to the finger count. The kit's subcircuit
gives the overlaps a part per device beside the part per finger: at tt,
L = 0.18 um, VGS = 0.716 V, VDS = 1.013 V and VSB = 0.111 V, a 0.3 um NMOS
finger has 0.506 fF of gate capacitance and the device 0.116 fF more, so six
fingers have 3.153 fF where six times the one-finger table gave 3.733 fF,
18.4 % more (design review, case G5). The junctions follow the drain and
source areas and perimeters that the subcircuit works out for the finger
count, with diffusions shared between neighbouring fingers: at that point
six fingers have 0.338 fF of drain junction where six times one finger gives
0.607 fF, 80 % more. Operating points of 1 to 6 fingers show the rule
exactly (to 0.01 %): with a part per finger P and a part per device D, a
device of n fingers has n P + D of every gate, drain and source capacitance,
and of both junctions at an odd n, while at an even n the drain junction is
n P and the source junction n P + 2 D. The build therefore sweeps the
capacitances a second time with three fingers and stores
D = 3 (C1 - C3) / 2 per um of finger width, where C1 and C3 are the one- and
three-finger capacitances per um of the device's width. A second sweep with
two fingers would not do, because at an even count the source junction is
2 (P + D), twice the one-finger figure, and splits nothing. The part per
device changes slowly with the bias, so the second sweep runs on a grid of
60 mV in VGS and 120 mV in VDS, whose points are points of the main grid, and
only the capacitances are saved (design review, case X5).

Looking up a device
-------------------

Open a table with ``lut.open_table`` and call ``look_up`` with the names that
a pygmid user knows. gm/ID is in 1/V, lengths in um and voltages in V.

.. code-block:: python

   from dahgm import lut

   nmos = lut.open_table("sg13_lv_nmos", "tt", 27, finger_width=5.0)
   nmos.look_up("ID_W", GM_ID=15, L=0.26, VDS=0.6, VSB=0.0)    # 5.06e-06 A/um
   nmos.look_up("GM_CGG", GM_ID=15, L=0.26, VDS=0.6, fingers=1)  # 3.47e+10 1/s
   nmos.look_up("GM_CGG", GM_ID=15, L=0.26, VDS=0.6, fingers=3)  # 3.96e+10 1/s
   nmos.look_up("GM_GDS", GM_ID=15, L=0.26, VDS=0.6)           # 21.2
   nmos.look_up("VGS", GM_ID=15, L=0.26, VDS=0.6)              # 0.387 V

The figures in the comments were printed by these calls on tables from the
build described above. For a worked example, take an input device that must
give gm = 1 mS at gm/ID = 15 and L = 0.26 um. It carries ID = gm / (gm/ID)
= 66.7 uA, so it needs W = 66.7 uA / 5.06 uA/um = 13.2 um of 5 um fingers.
Drawn as three fingers of 5 um (15 um) at the same gm/ID, it carries 75.9 uA
and gives 1.14 mS. Its gate capacitance is 15 um x 1.92 fF/um = 28.8 fF
(``CGG_W`` with ``fingers=3``; one finger has 2.19 fF/um, which would give
32.8 fF), and its intrinsic gain is 21. The 1 um table gives
4.70 uA/um at the same point, so fourteen fingers of 1 um (14 um) would serve
as well.

.. list-table::
   :header-rows: 1

   * - Output
     - Meaning
   * - ID_W, GM_W
     - drain current and gm per um of width
   * - GM_CGG, GM_GDS
     - transit frequency gm/Cgg (rad/s) and intrinsic gain gm/gds
   * - GAMMA
     - channel noise factor SID / (4 k T gm)
   * - VGS, VTH, GMB_GM
     - gate-source voltage, threshold and gmb/gm at the point
   * - CGG_W, CGS_W, CGD_W, CDD_W, CSS_W, CJD_W, CJS_W
     - capacitances per um of the device's whole width

Every capacitance and gm/Cgg depends on the finger count, and a lookup of one
of them must be given ``fingers``; without it, or with a count that is not a
whole number of 1 or more, it raises ``LutError``. The lookup returns
C1 - D (1 - k/n) per um, where C1 is the one-finger figure, D the part per
device, n the finger count and k the count of parts per device (1, or at an
even n 0 for the drain junction and 2 for the source junction). A device of
n fingers of width w in m parallel copies then has the looked-up figure times
n w m. The other outputs do not depend on the finger count.

A gm/ID lookup follows these rules:

* It uses only points with VDS of at least 50 mV, because gm/ID is 0/0 at
  VDS = 0. The lowest VDS it takes is therefore 0.06 V.
* Along VGS it uses the curve from the peak of gm/ID upwards, so a gm/ID that
  leakage also produces below the peak is never matched there.
* Between two VGS points, ln ID is a cubic whose slopes at both ends are the
  exact gm/ID values, and the other quantities are interpolated linearly.
  Across L the lookup is linear in 1/L, and across VDS and VSB it is linear
  between grid points. Linear interpolation in L missed by 3.2 % at
  L = 0.625 um, where 1/L keeps within 0.5 %. A capacitance is the exception:
  it grows linearly with L (channel and overlap), so it is interpolated
  linearly in L. In 1/L the gate-source capacitance of a 0.5 um NMOS finger at
  fs, L = 0.138 um came out 2.2 % high against an AC run, and linearly in L
  0.3 % high.
* A value outside the grid (of L, VDS, VSB, or of gm/ID on any curve that the
  interpolation needs) raises ``LutError`` with the quantity and the range.
  The lookup never extrapolates.

A device is looked up in the table of its own finger width, which must be one
of the swept widths. Any other width raises ``LutError`` with the width and
the swept list, and so does a design file or a netlist that draws a finger of
another width (``dahgm check-design`` and ``dahgm check-netlist``). The kit's
model carries a width dependence that per-um scaling from another width does
not follow: at a fixed bias the 5 um table gave a 2 um finger up to 28 % more
current than it carries and a 9 um finger up to 14 % less. Drawing only swept
widths removes that error, where a width axis fine enough for 5 % would have
needed 10 to 12 widths.

Switches sit at VDS near zero, where gm/ID means nothing. Use
``look_up_switch`` with VGS instead. Its ``GON_W`` is the channel
conductance per um at VDS = 0, and it also returns ``CGG_W``, ``CJD_W`` and
``CJS_W`` at that point, each at the finger count given.

.. code-block:: python

   nmos.look_up_switch("GON_W", VGS=1.2, L=0.13, VSB=0.78)    # 1.37e-03 S/um

Where a model needs a device at a known bias rather than at a gm/ID, as the
predictions of a clocked comparator do, use ``look_up_bias`` with VGS, L, VDS
and VSB. It returns ``ID_W``, ``GM_W``, ``GDS_W`` and the capacitances per um
at the finger count given.
ID and gds are interpolated in their logarithms and every other quantity
linearly, between the grid points around the bias, and a bias outside the
grid raises ``LutError``. On the grid it returns the stored value. gds was
interpolated linearly before, and across the 60 mV VDS grid near saturation
that missed a direct run by 10.2 % (PMOS, fs, 27 C, L = 0.916 um,
VGS = 0.405 V, VDS = 0.573 V, VSB = 0.401 V), against 1.6 % now. Below the
first VDS step above zero (60 mV), where ID falls to zero and its logarithm
cannot be interpolated, ID follows a cubic in VDS through zero and the first
step's ID with the stored gds at both ends as its slopes, and then ln ID is
blended over VGS and VSB. Before, a switch in triode at 20 mV came out some
10^-17 of its current (design review, case G4); now three such points lie
within 0.2 % of direct runs (``tests/test_lut.py``).

The lookups of one table at one length blend the two neighbouring lengths
once and keep the blend, so a model that calls ``look_up_bias`` many times,
such as the comparator's predictions, costs about 10 us per call.

.. code-block:: python

   nmos.look_up_bias("ID_W", VGS=0.45, L=0.26, VDS=0.31, VSB=0.15)

The command ``dahgm lookup`` gives the same figures from the shell, for
example ``dahgm lookup sg13_lv_nmos ID_W --l 0.26 --gm-id 15 --vds 0.6`` or
``dahgm lookup sg13_lv_nmos GON_W --l 0.13 --vgs 1.2 --vsb 0.78``; its
``--fingers`` (default 1) sets the finger count of a capacitance.

Charts
------

``dahgm plot`` draws ID/W, gm/Cgg and gm/gds against gm/ID, a line per
length, at VDS = 0.6 V and VSB = 0, for every table into ``build/plots/``
(``--corner`` and ``--temp`` choose one corner, ``--widths`` some finger
widths, ``--out`` another folder). The charts below are the tt set at 5 um
and 0.3 um. They were generated by ``make charts``, which runs
``dahgm plot --corner tt --temp 27 --widths 5 0.3 --out doc/gmid``, and each
PNG file says so in its text chunk.

.. image:: gmid/sg13_lv_nmos_w5-tt-27C.png
.. image:: gmid/sg13_lv_pmos_w5-tt-27C.png
.. image:: gmid/sg13_lv_nmos_w0.3-tt-27C.png
.. image:: gmid/sg13_lv_pmos_w0.3-tt-27C.png

Checks
------

``tests/test_lut.py`` compares the tables with direct ngspice runs and with
hand calculations, ``tests/test_lut_fingers.py`` the capacitances of devices
of 1 to 6 fingers with direct AC runs, ``tests/test_lut_input.py`` tests the
grid edges, the swept widths, the table key, the three-finger sweep's grid
and bad input, ``tests/test_lut_sweep.py`` the
looped build against per-run decks and against a skipped ``alterparam``, an
aborted point, an abort line in the log and a missing slice, and
``tests/test_plot.py`` the charts and the ``dahgm lookup`` command. All but
the sweep tests read the tables that ``make lut`` builds. The results below
are what ``pytest -s tests/test_lut.py tests/test_lut_fingers.py`` printed
on the tables of the build described above.

.. list-table::
   :header-rows: 1

   * - Check
     - Result in the test run
   * - ID/W, gm, gds and Cgg at a bias, and ID/W at the direct run's gm/ID,
       for each swept width and both devices at tt, L = 0.4 um,
       VGS = 0.55 V, VDS = 0.45 V, VSB = 0.3 V (limits 5 % and 3 %)
     - at the bias within 2.3 % (Cgg 1.2 to 2.2 % high, ID/W 1.5 to 1.7 %
       low); at the gm/ID within 0.6 %
   * - the same at the six points where the 5 um table missed a device of
       another width (2.04, 8.56, 9.28, 1.92, 9.02 and 6.28 um), each taken
       at the nearest swept width with the same bias, and at the point where
       linear gds interpolation missed by 10.2 %
     - at the bias within 3.9 % (the largest: Cgg 3.9 % high and gds 3.6 %
       low for the PMOS at ff, -40 C); at the gm/ID within 0.9 %; the gds
       point 1.6 % low
   * - ID/W, gm and Cgg at gm/ID = 15, L = 0.26 um, VDS = 0.6 V against a
       4 um one-finger device biased at gm/ID = 15, from the 5 um table
     - within 2 % for both devices (NMOS ID/W 1.2 % low, Cgg within 0.1 %)
   * - Cgg per um of four 5 um NMOS fingers at gm/ID = 15, L = 0.26 um,
       VDS = 0.6 V, against a direct run at that gm/ID (limit 2 %)
     - 1.887 against 1.888 fF/um (the one-finger table gives 14 % more)
   * - Cgg, Cgs and Cgd from the gate current with the gate, source and drain
       driven in turn, the drain's and the source's capacitance with their
       junctions, and the model's junction capacitances, against AC runs of
       six 0.3 um NMOS fingers at tt, L = 0.18 um, VGS = 0.716 V,
       VDS = 1.013 V, VSB = 0.111 V (case G5), and of one and four 1 um
       NMOS fingers at L = 0.13 um, VGS = 0.7 V, VDS = 0.6 V (limit 3 %)
     - Cgg, Cgs, Cgd and the junctions within 0.4 %; the drain with its
       junction 2.0 to 2.4 % low, the source with its junction 2.7 to 2.8 %
       high
   * - the same at 1, 2 and 6 fingers at three points per device: the NMOS
       at tt (0.3 um, L = 0.18 um), fs (0.5 um, L = 0.138 um) and ss, 27 C
       (0.15 um, L = 0.5 um), the PMOS at tt (1 um, L = 0.13 um), ss, 125 C
       (0.5 um, L = 0.3 um) and ff, -40 C in triode (2 um, L = 0.75 um),
       each off the grid (limit 3 %)
     - Cgg, Cgs and Cgd within 0.6 % and the junctions within 0.4 % at every
       finger count; the drain with its junction within 2.5 %; the source
       with its junction up to 2.99 % at one finger, 2.95 % at two and 3.21 %
       at six (NMOS at fs), the one miss (see below)
   * - latch NMOS at gm/ID = 10, L = 0.13 um, VDS = 0.3 V, VSB = 0.75 V
     - within 2 %
   * - switch at VGS = 1.2 V, VSB = 0.78 V, L = 0.13 um, against the current
       at 5 mV
     - within 2 %
   * - largest gm/ID at tt, 27 C between 1/(1.6 kT/q) and 1/(1.1 kT/q)
     - 33.6 to 34.2 1/V
   * - largest gm/ID at ff, -40 C over that at ss, 125 C, within 20 % of
       398/233
     - 1.66 to 1.73
   * - gamma at the peak of gm/ID against fnto x n / 2
     - within 10 %
   * - gamma between 0.5 and 2 over the saturated grid
     - met by both NMOS tables and the 0.3 um PMOS table, missed by the 5 um
       PMOS table (see below)

The saturated grid is the part of each VGS curve that the gm/ID lookup uses,
where VDS is also at least 0.1 V above VGS - VTH (or 0.1 V in weak
inversion).

Known misses
------------

Three checks fail and stand in the tests as strict expected failures, so CI
shows them without failing, and fails once they pass.

* The kit sets the PMOS thermal-noise coefficient fnto to 1.85 (1.0 for the
  NMOS). In the 5 um PMOS table, gamma reaches 2.04 to 2.18 at L = 0.13 um in
  strong inversion (gm/ID of 1.6 to 1.9) at every corner, above the bound
  of 2.
  The lookup returns the model's figure, so noise predictions for a PMOS
  carry the factor.
* The source's capacitance with its junction, of six 0.5 um NMOS fingers at
  fs, L = 0.138 um, VGS = 0.704 V, VDS = 1.162 V and VSB = 0.347 V: 3.092 fF
  from the tables against 2.996 fF from AC, 3.21 % high
  (``test_every_capacitance_within_3_percent`` in
  ``tests/test_lut_fingers.py``). The model's operating-point Css, which the
  tables store, lies above what the AC run's source current gives by a part
  that grows with the device's gm, and the drain's capacitance lies below it
  by about as much: for one 1 um NMOS finger at L = 0.13 um, tt and
  VDS = 0.6 V, the source's figure is 0.00 % high with the gate at 0 V,
  0.12 % at 0.4 V, 2.7 % at 0.7 V and 6.9 % at 1.2 V. At this point it is
  2.9 % with one finger, and the part per device adds 0.2 %. The gate
  capacitances and the junctions agree with the AC runs, and no model of
  the project reads ``CDD_W`` or ``CSS_W``. The earlier miss
  of multi-finger gate capacitance (14 % too much Cgg per um for four 5 um
  fingers) is mended by the part per device (case G5).
* At a fixed bias the current depends on the finger width more than per-um
  scaling follows. A 4 um one-finger NMOS at VGS = 0.45 V, VDS = 0.31 V,
  VSB = 0.15 V and L = 0.26 um carries about 6 % less current per um than
  ``look_up_bias`` gives from the 5 um table, while a 5 um device agrees
  within 0.3 % (``test_bias_lookup_of_a_4_um_finger_in_the_5_um_table`` in
  ``tests/test_lut.py``). This is why every finger is drawn at a swept
  width, and ``open_table`` refuses a 4 um finger. Lookups at a gm/ID are
  not affected, because the bias moves with the width.
