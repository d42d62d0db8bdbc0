.. ===========================================================================
.. acf_sedff_gated_1.rst  Clock-gated scan-enable flip-flop datasheet
.. ===========================================================================

===================================================
acf_sedff_gated_1 Clock-Gated Scan-Enable Flip-Flop
===================================================

1. Design
=========

acf_sedff_gated_1 is the clock-gated rival of release one. At the rising edge
of CLK it stores SCD while SCE is high, D while SCE is low and DE is high, and
keeps Q otherwise. Instead of recirculating Q through an input mux, it stops
its own clock: a latch samples DE OR SCE while CLK is low, and the core is
clocked by CLK AND that latched enable. A clock that the cell ignores
therefore moves only the gate's own CLK devices, which is what a counter bit
sees on most clocks.

The master-slave core, the local clock buffer and the output stage are those
of acf_sedff_recirc_1, copied by hand, so that the study compares the enable
and scan structures alone. The core's input is an inverting 2:1 scan mux.

2. Pins
=======

The pins follow the port order of the kit's scan-enable flip-flop.

+-------+-----------+--------------------------------------------------+
| Pin   | Direction | Description                                      |
+=======+===========+==================================================+
| CLK   | input     | clock, rising edge                               |
+-------+-----------+--------------------------------------------------+
| D     | input     | data, stored when DE is high and SCE low         |
+-------+-----------+--------------------------------------------------+
| DE    | input     | data enable                                      |
+-------+-----------+--------------------------------------------------+
| SCD   | input     | scan data, stored when SCE is high               |
+-------+-----------+--------------------------------------------------+
| SCE   | input     | scan enable                                      |
+-------+-----------+--------------------------------------------------+
| VGND  | inout     | ground rail                                      |
+-------+-----------+--------------------------------------------------+
| VNB   | inout     | p-well body                                      |
+-------+-----------+--------------------------------------------------+
| VPB   | inout     | n-well body                                      |
+-------+-----------+--------------------------------------------------+
| VPWR  | inout     | supply rail                                      |
+-------+-----------+--------------------------------------------------+
| Q     | output    | stored bit                                       |
+-------+-----------+--------------------------------------------------+

3. Clock Gate
=============

The gate is built from the nets below, named as in the schematic
(cells/sedff_gated/acf_sedff_gated_1.cdl).

+-------+-------------------------------------------------------------+
| Net   | Function                                                    |
+=======+=============================================================+
| hold  | NOR of DE and SCE, high when the cell is to hold            |
+-------+-------------------------------------------------------------+
| en    | latched enable, follows NOT hold while CLK is low           |
+-------+-------------------------------------------------------------+
| enb   | NOT en                                                      |
+-------+-------------------------------------------------------------+
| gclkb | NAND of CLK and en                                          |
+-------+-------------------------------------------------------------+
| gclk  | NOT gclkb, the clock of the core                            |
+-------+-------------------------------------------------------------+

The latch has no CLK inverter. While CLK is low, gclkb is high whatever en
is, so the latch's pull-up (a p-device on CLK in series with a p-device on
hold) and its pull-down (an n-device on hold in series with an n-device on
gclkb) drive en from hold. When CLK rises both paths close: the pull-up
through CLK, and the pull-down through gclkb, which falls if en is high.

Both keepers are clocked. While CLK is high and en is high, gclkb is low and
a p-device on gclkb holds en high. While CLK is high and en is low, an
n-device on enb holds en low through the NAND's own clocked n-device, which
it shares. Neither keeper conducts while the latch is open, so no keeper is
ratioed against the pull-up or pull-down, and a change of DE or SCE while CLK
is high cannot reach gclk.

On a clock that the cell ignores, en stays low and gclkb stays high, and CLK
moves only the gates of the three devices in the table below. No internal
node toggles.

+--------+---------+-----------------------------------+-------------------+
| Device | Type    | Role                              | W / L (um)        |
+========+=========+===================================+===================+
| MPNA0  | p, hvt  | NAND pull-up                      | 0.42 / 0.15       |
+--------+---------+-----------------------------------+-------------------+
| MNNA0  | n       | NAND pull-down, shared by the     | 0.42 / 0.15       |
|        |         | latch's low keeper                |                   |
+--------+---------+-----------------------------------+-------------------+
| MPLU0  | p, hvt  | latch pull-up                     | 0.42 / 0.15       |
+--------+---------+-----------------------------------+-------------------+

DE and SCE have an ordinary setup and hold about the rising edge of CLK. The
hold is set by the race between the NAND's fall and the pull-down, and is
given in Section 5.

4. Layout
=========

The cell is 46 sites wide (21.16 um by 2.72 um, 57.555 um\ :sup:`2`),
against 30 sites for acf_sedff_recirc_1. The specification's area goal is
36 sites, and the cell stands on the pending list against it.
Its 54 devices stand in 27 columns in six diffusion islands, in the order:
the NAND's clocked pair with the enb inverter, the latch with the NAND's
other pair and the AND's inverter, the NOR, the scan mux with the master
latch, the local clock buffer, and the slave latch with the output stage.
The layout was drawn with the drawing aid of the README, Section 5, from
magic/draw/acf_sedff_gated_1.py.

5. Characterised Figures
========================

The figures below come from the Liberty that ``make lib`` writes from the
sign-off netlists (lib/acf__tt_025C_1v80.lib and lib/acf__ss_100C_1v60.lib as
committed in 7f6045a, which CI rebuilds and compares on every commit), beside
those of acf_sedff_recirc_1.
Delays, constraints and widths are read at 0.15 ns slews and 5 fF on Q, as
char/verilog.tcl reads them for the Verilog models, and a constraint is the
worse of its rise and fall tables. CLK energy is the rise and fall of CLK with
Q unchanged at 0.122 ns slew, in the Liberty's two enable states.

+-------------------------------+-------------------+-------------------+
| Figure                        | tt_025C_1v80      | ss_100C_1v60      |
|                               | gated / recirc    | gated / recirc    |
+===============================+===================+===================+
| CLK capacitance (fF)          | 2.90 / 1.77       | 2.82 / 1.73       |
+-------------------------------+-------------------+-------------------+
| CLK energy, !DE&!SCE (fJ)     | 0.04 / 40.4       | 0.01 / 32.2       |
+-------------------------------+-------------------+-------------------+
| CLK energy, DE&!SCE (fJ)      | 90.9 / 40.3       | 72.1 / 32.2       |
+-------------------------------+-------------------+-------------------+
| CLK to Q, rise / fall (ns)    | 0.683 / 0.803     | 1.174 / 1.388     |
|                               | 0.584 / 0.541     | 0.989 / 0.912     |
+-------------------------------+-------------------+-------------------+
| Setup / hold of D (ns)        | 0.142 / 0.129     | 0.241 / 0.207     |
|                               | 0.650 / -0.239    | 1.191 / -0.454    |
+-------------------------------+-------------------+-------------------+
| Setup / hold of DE (ns)       | 0.536 / -0.230    | 0.917 / -0.381    |
|                               | 0.628 / -0.245    | 1.189 / -0.462    |
+-------------------------------+-------------------+-------------------+
| Setup / hold of SCE (ns)      | 0.530 / 0.145     | 0.909 / 0.233     |
|                               | 0.418 / -0.134    | 0.746 / -0.260    |
+-------------------------------+-------------------+-------------------+
| Setup / hold of SCD (ns)      | 0.154 / 0.129     | 0.262 / 0.209     |
|                               | 0.342 / -0.135    | 0.584 / -0.260    |
+-------------------------------+-------------------+-------------------+
| CLK width, high / low (ns)    | 0.226 / 0.618     | 0.431 / 1.018     |
|                               | 0.303 / 0.500     | 0.558 / 0.822     |
+-------------------------------+-------------------+-------------------+
| Mean leakage at ngspice's     | 0.105 / 0.087     | 0.105 / 0.082     |
| default gmin (nW)             |                   |                   |
+-------------------------------+-------------------+-------------------+

Most of the leakage figure is the gmin current of the simulation: in the
three states of Energy Study, Section 4, the devices of acf_sedff_gated_1
leak 29 pW to 51 pW of it.

In each two-line cell the gated figure is on the first line and the recirc
figure on the second. The gated cell pays for its gate on an enabled clock,
where the NAND, the AND's inverter and the local clock buffer all switch, and
in its data hold: gclk reaches the core through three more stages than CLK
does in acf_sedff_recirc_1, so D, SCD and SCE must be held about 0.13 ns at
tt. DE needs no hold, because once gclkb has fallen the latch's pull-down
cannot open. SCE falling with DE low must shut the gate before CLK rises,
because the scan mux passes D as soon as SCE falls, so the setup of an SCE
fall is set by the states with DE low, with SCD at either level (0.197 ns at
tt and 0.361 ns at ss at 0.01 ns slews). Every constraint was taken with CLK
low for 4 ns before the edge. The NAND's node between its two n-devices
floats while CLK is low and is still charging several ns after CLK falls,
so that setup depends on the low phase: from a settled low phase it was
6 ps to 10 ps shorter at ss, and with a 2 ns low phase about 4 ps longer.
The least CLK low width is set by a cell that counts: the gate stays open
through the high phase, so the master is shut while D moves, and the low
phase must open the master and let it take D before CLK rises. At 0.5 ns
and 1.5 ns clock slews a low phase after a high phase with the gate shut is
longer still, because the enable latch must then open the gate within it.
Near its setup limit the enable latch resolves slowly: at
ss_100C_1v60, with DE rising 0.75 ns before a 500 ps clock edge, the cell
stores DE more than 2.5 ns after the edge. The characteriser therefore reads
the stored bit 6 ns after the edge under test. On an ignored clock the CLK
entry is under 0.05 fJ at both corners, because
no internal node moves and the charge of the CLK pin itself is not part of
the entry. That charge is most of e_low, the figure that the specification bounds
(Section 8).

6. Glitch Test
==============

``make glitch`` runs bench/glitch.tcl on the cell's sign-off netlist at each
corner, in one ngspice transient of 72 cycles at a 10 ns period with 150 ps
ramps and 5 fF on Q. Each of six events (DE rising, DE falling, SCE rising,
SCE falling, and DE and SCE moving in opposite directions) is placed while
CLK is high at 0.3, 0.6, 1.2, 2.5, 4.0 and 4.6 ns after the rising edge, and
owns the two cycles that follow. A cycle whose rising edge saw the enable
high must keep gclk above 90 % of VDD from 0.5 ns after that edge until CLK
falls, and below 10 % from 0.5 ns after CLK falls. Any other cycle must keep
gclk below 10 % throughout. Where the enable changes, en must cross 50 % of
VDD after CLK falls, and within the least CLK low width of the cell's
Liberty at that corner. Before every rising edge, en must also lie within
10 % of VDD of the rail that the latched enable calls for. A latch node held
off its rail by a fighting device still gates the clock, but it draws static
current through the fight and has lost part of its noise margin.

The table below gives the runs of ``make glitch`` on the tree of commit
7f6045a. Every event passed at both corners.

+--------------+--------+--------+-------------+-------------+---------------+---------+----------+
| Corner       | Events | Failed | Longest en  | Least CLK   | Farthest en   | Rail    | Run time |
|              |        |        | settling    | low width   | from its rail | limit   |          |
+==============+========+========+=============+=============+===============+=========+==========+
| tt_025C_1v80 | 36     | 0      | 0.345 ns    | 0.553 ns    | under 1 mV    | 0.180 V | 17 s     |
+--------------+--------+--------+-------------+-------------+---------------+---------+----------+
| ss_100C_1v60 | 36     | 0      | 0.563 ns    | 0.960 ns    | under 1 mV    | 0.160 V | 17 s     |
+--------------+--------+--------+-------------+-------------+---------------+---------+----------+

Three planted faults rewrite a copy of the sign-off netlist, and the test must
fail on each of them. signoff's faults check plants each one and runs ``make
glitch`` on it, and tests/glitch.test runs each on the schematic at one
corner.

+------------------------+------------------------------------------------+--------------------------------------+
| Fault                  | Change                                         | Caught by                            |
+========================+================================================+======================================+
| gate_latch_inverted    | The latch opens while CLK is high              | cut pulses                           |
+------------------------+------------------------------------------------+--------------------------------------+
| gate_latch_bypassed    | The clock NAND takes the enable ahead of the   | added and cut pulses                 |
|                        | latch                                          |                                      |
+------------------------+------------------------------------------------+--------------------------------------+
| high_keeper_always_on  | The gate of the high keeper is tied to VGND    | en held about 0.28 V above VGND with |
|                        |                                                | the enable low                       |
+------------------------+------------------------------------------------+--------------------------------------+

Note that the keeper fault is caught only by the rail criterion. While CLK is
high, en sits about 0.13 V above VGND with that fault, inside the band, so a
weaker fight than a minimum p-device could pass.

7. Data Pin Energy
==================

Each data pin has one energy entry in the Liberty, measured with CLK low,
where the master is open and follows the pin. A lasting edge made while CLK
is high costs about the same, because the master catches up on the new level
when CLK falls. ``make pin-energy`` runs bench/pin_energy.tcl, which drives a
toggled and a still instance of the cell side by side and takes the
difference of their supply energy, so that CLK, the side pins and leakage
cancel. Each pin rises and falls once inside a low phase of CLK, and once
across a falling edge (rising while CLK is high, falling in the next low
phase). Each rise and fall must lie within 15 % of the Liberty's figure at
10 ps. The table below gives the runs on commit a27e904, in fJ, as low
phase / across / Liberty.

+------+------------------------+------------------------+------------------------+------------------------+
| Pin  | Rise, tt_025C_1v80     | Fall, tt_025C_1v80     | Rise, ss_100C_1v60     | Fall, ss_100C_1v60     |
+======+========================+========================+========================+========================+
| D    | 23.55 / 25.05 / 23.62  | 25.11 / 25.12 / 25.12  | 18.86 / 20.09 / 18.93  | 20.02 / 20.07 / 20.11  |
+------+------------------------+------------------------+------------------------+------------------------+
| DE   | 19.41 / 20.72 / 19.39  | 29.04 / 29.09 / 29.11  | 15.49 / 16.81 / 15.59  | 23.15 / 23.14 / 23.22  |
+------+------------------------+------------------------+------------------------+------------------------+
| SCD  | 21.04 / 23.25 / 21.21  | 27.45 / 27.63 / 27.61  | 16.88 / 18.80 / 17.18  | 21.84 / 21.92 / 21.93  |
+------+------------------------+------------------------+------------------------+------------------------+
| SCE  | 40.59 / 40.40 / 39.88  | 61.63 / 61.57 / 61.61  | 32.58 / 32.77 / 32.02  | 49.35 / 49.43 / 49.36  |
+------+------------------------+------------------------+------------------------+------------------------+

The test stands in for signoff's arcs check of the SCD entry at
ss_100C_1v60, which stays open as a 'tool:' row: signoff's runs there pair a
rise with CLK low and a fall with CLK high, which leaves out the master's
catch-up (Design Review, Section 7, finding C1). The fault scd_energy_doubled
doubles the SCD tables in a copy of the Liberty, and the test must fail on it.

8. Energy per Clock
===================

The energy bench (bench/energy.sp), which signoff runs on the sign-off
netlist, gives the figures below in fJ, beside the kit's
sky130_fd_sc_hd__sedfxtp_1, from CI on commit ec3cda5 (tt stands for
tt_025C_1v80 and ss for ss_100C_1v60). Its conditions and cross-check are
given in Energy Study of the acf Scan Flip-Flops, Sections 2 and 5.

+------------+----------------+----------------+----------------+----------------+
| Figure     | gated_1, tt    | sedfxtp_1, tt  | gated_1, ss    | sedfxtp_1, ss  |
+============+================+================+================+================+
| e_high     | 155.81         | 120.97         | 123.91         | 96.26          |
+------------+----------------+----------------+----------------+----------------+
| e_low      | 8.17           | 58.63          | 6.30           | 46.66          |
+------------+----------------+----------------+----------------+----------------+
| e_low_data | 32.06          | 58.62          | 25.37          | 46.66          |
+------------+----------------+----------------+----------------+----------------+

e_low meets the specification's bound of 12 fJ at both corners, and its goal
of a fifth of the kit's e_low with a ratio of 0.139. The CLK capacitance of
the Liberty (Section 5) is that of the enabled state, so a sum of Liberty
energies puts an ignored clock 15 % above the bench (Design Review,
Section 7, finding C3). e_high is 29 % above the kit's, so its goal of at
most the kit's e_high is not met. From step 5a the Liberty also gives D an
entry with the enable off (when "!SCE&!DE"), because the master follows D
while the clock is gated. In CI on commit fd71c99 e_low plus that entry's
mean came within 3.5 % of e_low_data at both corners.

9. Open Items
=============

The area goal is not met (Section 4), nor is the goal on e_high
(Section 8). signoff's arcs item on the SCD energy at ss_100C_1v60 stays
open as a 'tool:' row, with the test of Section 7 standing in.
