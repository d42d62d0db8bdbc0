.. ===========================================================================
.. study.rst  Energy study of the acf cells against the kit's flip-flops
.. ===========================================================================

=======================================
Energy Study of the acf Scan Flip-Flops
=======================================

1. Design
=========

Release one asks which scan-and-enable flip-flop costs the least energy per
clock at 1.8 V inside the counter of *A Fully-Integrated 71 nW CMOS
Temperature Sensor for Low Power Wireless Sensor Nodes*, Section II-D. Most
bits of that counter see most clocks with their enable low, so the two
figures that matter are the energy of an ignored clock (e_low) and of a clock
that toggles Q (e_high). The rivals are compared with the kit's
sky130_fd_sc_hd__sdfxtp_1, sky130_fd_sc_hd__edfxtp_1 and
sky130_fd_sc_hd__sedfxtp_1, every one extracted by Magic in the same way.

This first comparison holds the two cells drawn so far, acf_sedff_recirc_1
and acf_sedff_gated_1. The counter benches and the timing bench of the kit's
cells follow in step 7.

2. Energy Bench
===============

bench/energy.sp is a [[bench]] of signoff/acf.toml, so signoff runs it at
both corners on the netlists that it extracts and judges the specification's
rows on what it prints. Every figure has its own instance of a cell, with its
own supply and its own CLK source, under the conditions below.

+----------------+------------------------------------------------------------+
| Condition      | Value                                                      |
+================+============================================================+
| CLK            | straight ramp rail to rail in 150 ps, 20 ns period, 50 %   |
|                | duty                                                       |
+----------------+------------------------------------------------------------+
| Data inputs    | straight ramps of 150 ps, in the middle of a low phase     |
+----------------+------------------------------------------------------------+
| Load on Q      | 5 fF                                                       |
+----------------+------------------------------------------------------------+
| Cycles         | 2 to warm up, then 8 measured, from one rising edge to the |
|                | next                                                       |
+----------------+------------------------------------------------------------+
| Energy counted | VPWR and VPB over the measured cycles, plus VDD times the  |
|                | charge that the CLK source gives from each rising edge to  |
|                | the next falling one, per cycle                            |
+----------------+------------------------------------------------------------+
| Simulation     | ngspice, one thread, gear integration, reltol 1e-3, 50 ps  |
|                | largest step                                               |
+----------------+------------------------------------------------------------+

The three figures differ only in what the cell is asked to do.

+------------+---------------------------------------------------------------+
| Figure     | Inputs                                                        |
+============+===============================================================+
| e_high     | SCE low, DE high, D toggling, so that Q toggles every cycle   |
+------------+---------------------------------------------------------------+
| e_low      | SCE low, DE low, D still at the inverse of Q, Q holds         |
+------------+---------------------------------------------------------------+
| e_low_data | SCE low, DE low, D toggling every cycle                       |
+------------+---------------------------------------------------------------+

For e_low and e_low_data, DE stays high until the middle of the first low
phase so that the first edge stores Q = 0. sdfxtp_1 has no enable, so its
e_high has D toggling and its e_low has D held low. The deck reads Q 5 ns to
9 ns after every measured edge and stops with an error, printing no figure,
if any instance did not toggle or hold as its figure needs. The planted bug
tests/faults/energy_data_equals_q.patch holds D of one e_low instance at Q
instead of its inverse, which hardly moves the energy, and the deck must
stop on it (Section 5).

The step and tolerance were chosen from eleven runs of the same circuit at
tt_025C_1v80, with largest steps from 5 ps to 1 ns and reltol 1e-3 or 1e-4,
run side by side on the 8-core machine before the deck was committed.
Against the run with a 10 ps step and reltol 1e-4, the chosen settings read
every figure 0.2 % to 0.5 % low in under a third of its time.

3. Energy per Clock
===================

The table below gives the bench's figures in fJ, tt standing for tt_025C_1v80
and ss for ss_100C_1v60, from CI on commit ba7d5b1.

+----------------------------+------------+-----------+----------------+------------+-----------+----------------+
| Cell                       | e_high, tt | e_low, tt | e_low_data, tt | e_high, ss | e_low, ss | e_low_data, ss |
+============================+============+===========+================+============+===========+================+
| acf_sedff_recirc_1         | 111.96     | 46.63     | 46.61          | 88.92      | 36.83     | 36.83          |
+----------------------------+------------+-----------+----------------+------------+-----------+----------------+
| acf_sedff_gated_1          | 155.84     | 8.21      | 32.11          | 123.94     | 6.30      | 25.37          |
+----------------------------+------------+-----------+----------------+------------+-----------+----------------+
| sky130_fd_sc_hd__sdfxtp_1  | 95.30      | 48.04     | -              | 75.65      | 38.09     | -              |
+----------------------------+------------+-----------+----------------+------------+-----------+----------------+
| sky130_fd_sc_hd__edfxtp_1  | 109.62     | 54.37     | 54.36          | 87.11      | 43.26     | 43.27          |
+----------------------------+------------+-----------+----------------+------------+-----------+----------------+
| sky130_fd_sc_hd__sedfxtp_1 | 120.98     | 58.63     | 58.62          | 96.23      | 46.65     | 46.65          |
+----------------------------+------------+-----------+----------------+------------+-----------+----------------+

The specification bounds e_low of the gated cells to 12 fJ, and
acf_sedff_gated_1 meets it at both corners. The goals against the kit's
sedfxtp_1, in the table below, are computed by the same run from each row's
greater figure, which is the one at tt_025C_1v80.

+---------------------------------+-------------+----------+---------+
| Goal                            | Bound       | Measured | Status  |
+=================================+=============+==========+=========+
| e_low_ratio_acf_sedff_gated_1   | at most 0.2 | 0.140    | met     |
+---------------------------------+-------------+----------+---------+
| e_high_ratio_acf_sedff_recirc_1 | at most 1.0 | 0.925    | met     |
+---------------------------------+-------------+----------+---------+
| e_high_ratio_acf_sedff_gated_1  | at most 1.0 | 1.288    | not met |
+---------------------------------+-------------+----------+---------+

At tt_025C_1v80, acf_sedff_recirc_1 spends 12.0 fJ less than sedfxtp_1 on
an ignored clock and 9.0 fJ less on an enabled one. Its redraw from 37 to
30 sites in step 5b shortened the clock buffer's wires and the core's, and
cut e_high by 13.3 fJ and e_low by 10.1 fJ at tt_025C_1v80 (10.9 fJ and
8.1 fJ at ss_100C_1v60) against the first drawing in CI on commit ec3cda5,
while its CLK pin capacitance in the Liberty rose from 1.665 fF to 1.770 fF
at tt_025C_1v80. The gated cell spends a seventh of the kit's
energy on an ignored clock, and 35 fJ more on an enabled one, where its
clock gate and local clock buffer switch besides the core. Step 5c removes
that buffer. With the enable low and D toggling, the gated cell's master
follows D, so its e_low_data is four times its e_low. A counter bit does
not pay it, because its D moves only on a clock that the bit takes.

4. Comparison with the Kit
==========================

The tables below are printed by ``make compare`` (bench/compare.tcl) in CI
on commit ba7d5b1. Energies come from the bench. Clock-to-Q is the slower
edge at 0.15 ns slew and 5 fF on Q, setup and hold the worst of D and DE at
0.15 ns on both pins, all read from the Liberty. For the acf cells that is
the Liberty that the characteriser writes from the extracted netlists and
signoff simulates again. For the kit's cells it is the kit's own Liberty
until the timing bench of step 7 measures them on their extracted netlists.
Leakage is the Liberty's mean. The acf figure is summed at ngspice's
default gmin, as signoff counts it. In the three states of
acf_sedff_gated_1 that signoff's arcs check simulates at each corner in the
same run, gmin adds 59 pW to 71 pW to the 29 pW to 51 pW that the devices
leak. The kit's figure comes from the kit's own characterisation, so the two
are not alike. The kit's leakage at ss_100C_1v60 is about 1,700 to 1,900
times its figure at tt_025C_1v80, which the acf runs do not show.

At tt_025C_1v80:

+----------------------------+-------------+------------+-----------------+---------------+------------+-----------+--------------+------------+
| Cell                       | e_high (fJ) | e_low (fJ) | e_low_data (fJ) | CLK to Q (ps) | Setup (ps) | Hold (ps) | Leakage (pW) | Area (um2) |
+============================+=============+============+=================+===============+============+===========+==============+============+
| acf_sedff_recirc_1         | 112.0       | 46.6       | 46.6            | 584           | 651        | -239      | 86.6         | 37.54      |
+----------------------------+-------------+------------+-----------------+---------------+------------+-----------+--------------+------------+
| acf_sedff_gated_1          | 155.8       | 8.2        | 32.1            | 803           | 532        | 132       | 105.3        | 57.56      |
+----------------------------+-------------+------------+-----------------+---------------+------------+-----------+--------------+------------+
| sky130_fd_sc_hd__sdfxtp_1  | 95.3        | 48.0       | -               | 353           | 226        | -86       | 9.6          | 26.28      |
+----------------------------+-------------+------------+-----------------+---------------+------------+-----------+--------------+------------+
| sky130_fd_sc_hd__edfxtp_1  | 109.6       | 54.4       | 54.4            | 408           | 270        | -124      | 9.8          | 30.03      |
+----------------------------+-------------+------------+-----------------+---------------+------------+-----------+--------------+------------+
| sky130_fd_sc_hd__sedfxtp_1 | 121.0       | 58.6       | 58.6            | 413           | 433        | -212      | 11.4         | 36.28      |
+----------------------------+-------------+------------+-----------------+---------------+------------+-----------+--------------+------------+

At ss_100C_1v60:

+----------------------------+-------------+------------+-----------------+---------------+------------+-----------+--------------+------------+
| Cell                       | e_high (fJ) | e_low (fJ) | e_low_data (fJ) | CLK to Q (ps) | Setup (ps) | Hold (ps) | Leakage (pW) | Area (um2) |
+============================+=============+============+=================+===============+============+===========+==============+============+
| acf_sedff_recirc_1         | 88.9        | 36.8       | 36.8            | 989           | 1192       | -454      | 82.3         | 37.54      |
+----------------------------+-------------+------------+-----------------+---------------+------------+-----------+--------------+------------+
| acf_sedff_gated_1          | 123.9       | 6.3        | 25.4            | 1388          | 910        | 214       | 104.8        | 57.56      |
+----------------------------+-------------+------------+-----------------+---------------+------------+-----------+--------------+------------+
| sky130_fd_sc_hd__sdfxtp_1  | 75.6        | 38.1       | -               | 688           | 461        | -176      | 16519.4      | 26.28      |
+----------------------------+-------------+------------+-----------------+---------------+------------+-----------+--------------+------------+
| sky130_fd_sc_hd__edfxtp_1  | 87.1        | 43.3       | 43.3            | 862           | 541        | -263      | 18161.2      | 30.03      |
+----------------------------+-------------+------------+-----------------+---------------+------------+-----------+--------------+------------+
| sky130_fd_sc_hd__sedfxtp_1 | 96.2        | 46.6       | 46.6            | 869           | 918        | -470      | 21571.8      | 36.28      |
+----------------------------+-------------+------------+-----------------+---------------+------------+-----------+--------------+------------+

The chart below, doc/study.svg, gives e_low and e_high of every cell at both
corners. It is copied from the chart that ``make compare`` draws in
build/compare, and its caption names the commit of the run.

.. image:: study.svg
   :alt: e_low and e_high of every cell at tt_025C_1v80 and ss_100C_1v60

5. Cross-Check
==============

signoff runs the bench but does not check what it measures, so e_low and
e_high of acf_sedff_gated_1 are compared with a second estimate from the
cell's Liberty by ``make energy-check`` (bench/energy_check.tcl). The
estimate is one cycle's sum of the Liberty's energies, at the bench's slew
(90 ps between 20 % and 80 %) and load.

+--------+-------------------------------------------------------------+-----------+
| Figure | Liberty sum                                                 | Tolerance |
+========+=============================================================+===========+
| e_low  | CLK rise and fall when "!DE&!SCE", plus C_CLK VDD\ :sup:`2` | 15 %      |
+--------+-------------------------------------------------------------+-----------+
| e_high | CLK rise and fall when "DE&!SCE", plus C_CLK VDD\ :sup:`2`, | 2.5 %     |
|        | the mean of the CLK to Q rise and fall, the load's          |           |
|        | C_L VDD\ :sup:`2` / 2, and the mean of the D rise and fall  |           |
+--------+-------------------------------------------------------------+-----------+

e_high is held to 2.5 % because a load counted on both edges adds only
C_L VDD\ :sup:`2` / 2 to it, 8.1 fJ at tt_025C_1v80 and 6.4 fJ at
ss_100C_1v60, which is 5.2 % of the figure. The table below gives the run
in CI on commit ec3cda5 in fJ, with the terms of the sum (Pin standing for
C_CLK VDD\ :sup:`2`) and the bench's difference from it.

+----------------+--------+--------+-----------+------+----------+------+-------+------------+
| Figure, corner | Bench  | Sum    | CLK entry | Pin  | CLK to Q | Load | D     | Difference |
+================+========+========+===========+======+==========+======+=======+============+
| e_low, tt      | 8.17   | 9.42   | 0.03      | 9.39 |          |      |       | -13.2 %    |
+----------------+--------+--------+-----------+------+----------+------+-------+------------+
| e_high, tt     | 155.81 | 156.09 | 91.06     | 9.39 | 23.34    | 8.10 | 24.20 | -0.2 %     |
+----------------+--------+--------+-----------+------+----------+------+-------+------------+
| e_low, ss      | 6.30   | 7.22   | 0.02      | 7.21 |          |      |       | -12.7 %    |
+----------------+--------+--------+-----------+------+----------+------+-------+------------+
| e_high, ss     | 123.91 | 123.95 | 72.28     | 7.21 | 18.69    | 6.40 | 19.38 | -0.0 %     |
+----------------+--------+--------+-----------+------+----------+------+-------+------------+

e_high agrees within 0.2 %. e_low of the bench is 13 % under the Liberty
sum, because the Liberty's one CLK capacitance belongs to the enabled state
(Design Review, Section 7, finding C3). A copy of the deck with one more
line, printing each CLK source's charge, was run once at tt_025C_1v80 on the
netlists of commit 2bc439e: with the enable low the pin drew 4.56 fC a
rising edge, against 5.23 fC with it high. After the cross-check,
``make energy-check`` runs tests/after_signoff/energy_check.test, which
plants each error below in a copy of that run's own figures, Liberty or
deck. Each must fail, and each did in the same run.

+-----------------------------------+------------------------------------+------------------------+
| Planted error                     | Copy                               | Fails                  |
+===================================+====================================+========================+
| e_low doubled                     | bench figures                      | e_low, both corners    |
+-----------------------------------+------------------------------------+------------------------+
| e_high halved                     | bench figures                      | e_high, both corners   |
+-----------------------------------+------------------------------------+------------------------+
| load counted on both edges        | bench figures, e_high plus         | e_high, both corners   |
|                                   | C_L VDD\ :sup:`2` / 2              |                        |
+-----------------------------------+------------------------------------+------------------------+
| enable entries swapped            | Liberty, the two CLK conditions    | both, both corners     |
|                                   | exchanged                          |                        |
+-----------------------------------+------------------------------------+------------------------+
| CLK pin charge left out           | Liberty, CLK rise_capacitance at 0 | both, both corners     |
+-----------------------------------+------------------------------------+------------------------+
| missing or garbled figures        | no file, a value that is not a     | an error               |
|                                   | number, an empty value             |                        |
+-----------------------------------+------------------------------------+------------------------+
| D held at Q in one e_low instance | signoff's deck at tt_025C_1v80,    | ngspice stops with     |
|                                   | patched                            | exit code 1, no figure |
+-----------------------------------+------------------------------------+------------------------+

The third estimate that ACF Library Architecture, Release One, Section 11,
names, e_low_data against e_low plus the mean of the D entry when
"!SCE&!DE", is made from step 5a, when the characteriser first wrote that
entry. In CI on commit fd71c99, ``make energy-check`` ran all three
comparisons on both drawn cells. For acf_sedff_gated_1 e_low_data was 32.06
fJ against a sum of 33.22 fJ at tt_025C_1v80 (D's entry 23.80 fJ), -3.5 %,
and 25.37 fJ against 26.23 fJ at ss_100C_1v60, -3.3 %. For
acf_sedff_recirc_1, whose D drives only a mux leg that is off while DE is
low, the entry is 0.00 fJ and e_low_data agrees within 0.2 %. A bench whose
D toggled on every other cycle would halve D's share and put the gated
cell's e_low_data about 40 % under the sum, and the planted errors
data-halved and data-doubled in tests/after_signoff/energy_check.test failed
at both corners in the same run.

6. Time Budget
==============

The release-one architecture counts CI in core-minutes (ACF Library
Architecture, Release One, Section 12), so that it holds on 8 cores or 2.
Design Review, Section 10, recounts it after step 5a. The table below
recounts it from CI on commit ec3cda5, which ran on the
8-core machine in 1,275 s. signoff's report gives each check's time but not
how many cores it used, so its rows hold the sum of those times. By the
times of its log files the whole signoff run took about 231 s, and the
energy bench inside it took 146 s at tt_025C_1v80 and 137 s at
ss_100C_1v60, as ``make bench-time`` printed. The glitch test prints no
time and is not counted.

+----------------------------------+-------------------+-----------------------------------+
| Step                             | Budget (core-min) | Measured at step 5 (core-min)     |
+==================================+===================+===================================+
| tool check and installs          | 2                 | 0                                 |
+----------------------------------+-------------------+-----------------------------------+
| views and extraction             | 1                 | under 1                           |
+----------------------------------+-------------------+-----------------------------------+
| unit tests, with a sample of one | 5                 | 1.9 for the suites, 1.4 for make  |
| job run twice                    |                   | pin-energy, and 9.6 for the whole |
|                                  |                   | job that still runs twice         |
+----------------------------------+-------------------+-----------------------------------+
| characterisation                 | 45                | 44.6 for the 4 drive-1 jobs       |
|                                  |                   | (568 s to 773 s each)             |
+----------------------------------+-------------------+-----------------------------------+
| block, place and route           | 5                 | 4.9 (146 s on 2 cores)            |
+----------------------------------+-------------------+-----------------------------------+
| signoff drawn and model checks,  | 14                | 4.4, the sum of the checks' times |
| abutment, routed block           |                   |                                   |
+----------------------------------+-------------------+-----------------------------------+
| cell benches                     | 7                 | 4.7 for the energy bench (146 s   |
|                                  |                   | and 137 s on one core each), and  |
|                                  |                   | about 1.5 after signoff, for the  |
|                                  |                   | planted deck and make compare     |
+----------------------------------+-------------------+-----------------------------------+
| counter benches at tt            | 10                | not built                         |
+----------------------------------+-------------------+-----------------------------------+
| faults                           | 6                 | 1.2, the check's time for         |
|                                  |                   | 12 plantings                      |
+----------------------------------+-------------------+-----------------------------------+

The measured parts come to about 75 core-minutes, or about 40 minutes on
2 cores, under the 50 at which the work goes back to the architects.
Characterisation and the job that runs twice are 54 of them, which step 5a
is to bring down. The energy bench and the planted deck that
tests/after_signoff runs again take 6.2 of the 7 core-minutes that the cell
benches are given, so the timing bench of step 7 will need either part of
another row's budget or a cheaper energy bench. Raising the bench's largest
step from 50 ps to 100 ps saved about a tenth of its time in the runs of
Section 2.
