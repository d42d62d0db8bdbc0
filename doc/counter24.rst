.. ===========================================================================
.. counter24.rst  24-bit scan-chained counter block
.. ===========================================================================

==============================
counter24 Scan-Chained Counter
==============================

1. Design
=========

counter24 is the 24-bit scan-chained counter of the frequency-to-digital
converter in *A Fully-Integrated 71 nW CMOS Temperature Sensor for Low Power
Wireless Sensor Nodes*, Section II-D, built from acf cells. A ring oscillator
clocks every bit while a window from the reference oscillator enables the
count. After the window closes the bits hold, the count is read in parallel
or shifted out through the scan chain, and CLR clears it. The block shows that
every acf cell places, routes and signs off in real rows.

The six rival cells fill the 24 bits in turn, so bit i uses the cell at
position i mod 6 in the table below. A rival that is not drawn yet is stood
in for by acf_sedff_recirc_1, and the pending list (signoff/pending) holds a
row for each stand-in.

+----------+--------------------+----------------+--------------------+
| Position | Cell               | Bits           | Placed now         |
+==========+====================+================+====================+
| 0        | acf_sedff_recirc_1 | 0, 6, 12, 18   | acf_sedff_recirc_1 |
+----------+--------------------+----------------+--------------------+
| 1        | acf_sedff_merged_1 | 1, 7, 13, 19   | acf_sedff_recirc_1 |
+----------+--------------------+----------------+--------------------+
| 2        | acf_sedff_gated_1  | 2, 8, 14, 20   | acf_sedff_gated_1  |
+----------+--------------------+----------------+--------------------+
| 3        | acf_sedff_recirc_2 | 3, 9, 15, 21   | acf_sedff_recirc_1 |
+----------+--------------------+----------------+--------------------+
| 4        | acf_sedff_merged_2 | 4, 10, 16, 22  | acf_sedff_recirc_1 |
+----------+--------------------+----------------+--------------------+
| 5        | acf_sedff_gated_2  | 5, 11, 17, 23  | acf_sedff_recirc_1 |
+----------+--------------------+----------------+--------------------+

The synchronisers use acf_dff_1 and OVERFLOW uses acf_edff_1. Until those two
cells exist, the kit's sky130_fd_sc_hd__dfxtp_1 and sky130_fd_sc_hd__edfxtp_1
stand in for them. Each position and each of these two cells is one
``define`` at the top of block/counter24.v, so a newly drawn cell is put in
its positions by changing one line.

2. Ports
========

The block has the ports below. WINDOW, CLR and SCAN_EN are asynchronous to
CLK.

+-------------+-----------+-------+--------------------------------------------+
| Port        | Direction | Width | Description                                |
+=============+===========+=======+============================================+
| CLK         | input     | 1     | ring-oscillator clock                      |
+-------------+-----------+-------+--------------------------------------------+
| WINDOW      | input     | 1     | count window from the reference oscillator |
+-------------+-----------+-------+--------------------------------------------+
| CLR         | input     | 1     | clear request                              |
+-------------+-----------+-------+--------------------------------------------+
| SCAN_EN     | input     | 1     | scan shift request                         |
+-------------+-----------+-------+--------------------------------------------+
| SCAN_IN     | input     | 1     | scan input of bit 0                        |
+-------------+-----------+-------+--------------------------------------------+
| COUNT       | output    | 24    | count value, COUNT[i] = Q_i                |
+-------------+-----------+-------+--------------------------------------------+
| OVERFLOW    | output    | 1     | set when the count wraps, cleared by CLR   |
+-------------+-----------+-------+--------------------------------------------+
| SCAN_OUT    | output    | 1     | scan output, the same net as COUNT[23]     |
+-------------+-----------+-------+--------------------------------------------+
| SCAN_ACTIVE | output    | 1     | shift in progress, the synchronised SE     |
+-------------+-----------+-------+--------------------------------------------+

3. Bits
=======

Each bit is a scan-and-enable flip-flop that loads SCD when SCE is high,
otherwise D when DE is high, and otherwise holds. Bit i takes the inputs
below. The carry C_i is a ripple chain of kit AND gates with C_0 = 1 and
C_(i+1) = C_i AND Q_i.

+-------+---------------------------------------+
| Input | Net                                   |
+=======+=======================================+
| D_i   | NOR(Q_i, CLRS)                        |
+-------+---------------------------------------+
| DE_i  | CLRS OR (EN AND C_i)                  |
+-------+---------------------------------------+
| SCD_i | SCAN_IN for bit 0, Q_(i-1) otherwise  |
+-------+---------------------------------------+
| SCE_i | SE                                    |
+-------+---------------------------------------+

The synchronised controls set the mode of every bit on the same CLK edge, as
listed below.

+----+------+----+-------+---------------------------------------------+
| SE | CLRS | EN | Mode  | Q_i after the edge                          |
+====+======+====+=======+=============================================+
| 1  | x    | x  | shift | Q_(i-1), SCAN_IN for bit 0                  |
+----+------+----+-------+---------------------------------------------+
| 0  | 1    | x  | clear | 0                                           |
+----+------+----+-------+---------------------------------------------+
| 0  | 0    | 1  | count | NOT Q_i where C_i = 1, Q_i otherwise        |
+----+------+----+-------+---------------------------------------------+
| 0  | 0    | 0  | hold  | Q_i                                         |
+----+------+----+-------+---------------------------------------------+

4. Synchronisers and Overflow
=============================

WINDOW, CLR and SCAN_EN each pass through a two-stage synchroniser of
acf_dff_1 cells, giving EN, CLRS and SE. A change on one of these inputs
therefore reaches the bits after the second or the third CLK edge, and every
bit sees it on the same edge whatever the spread of setup times among the
rivals. The synchronisers are not in the scan chain.

OVERFLOW is an acf_edff_1 with D = NOT CLRS and DE = CLRS OR (EN AND C_24).
It is set on the edge that wraps the count from 0xFFFFFF to 0 and cleared with
the count. It is not in the scan chain.

5. Operating Rules
==================

The sensor must drive the block by the rules below.

1. Before a window opens, CLR must be high with WINDOW low for at least three
   CLK cycles. CLRS moves only on CLK edges and the count clears on the first
   edge after CLRS rises, so the oscillator enable of the sensor includes CLR.
2. CLR must fall at least three CLK edges before WINDOW rises. An edge that
   sees EN and CLRS both high is spent clearing, so each edge by which the
   fall of CLR comes after the rise of WINDOW costs one count (Design Review,
   Section 4, finding 18). The two synchronisers are equal, so the testbench
   loses no count with CLR falling as late as the edge at which WINDOW
   rises, but the rule keeps a margin of three edges.
3. CLR does nothing while the oscillator is stopped. The same holds at
   power-up, when the synchronisers and bits start in any state.
4. After WINDOW falls, CLK must run for at least three more edges before COUNT
   is read or the clock stops, and the oscillator enable covers those edges.
   If the clock stops sooner, EN stays high and the held count advances when
   the clock restarts (Design Review, Section 4, finding 12).
5. Once rule 4 is met, COUNT holds and can be read in parallel with the clock
   running or stopped.
6. A serial read raises SCAN_EN with the clock running. The first serial bit
   (Q_23) is SCAN_OUT sampled at the first rising CLK edge with SCAN_ACTIVE
   high, and each later edge gives the next bit down to Q_0 (Design Review,
   Section 4, finding 13). SCAN_ACTIVE rises after the second or the third
   edge, depending on where SCAN_EN rises against the clock.

6. Implementation
=================

The block is a structural Verilog netlist of acf cells and kit gates. The
carry chain is 23 sky130_fd_sc_hd__and2_1 gates, each D_i is a
sky130_fd_sc_hd__nor2_1 and each DE_i a sky130_fd_sc_hd__a21o_1 (an or2_1
for bit 0, whose carry is 1). The block is placed and routed with the
settings below.

+------------------+-----------------------------------------------------------+
| Item             | Value                                                     |
+==================+===========================================================+
| Netlist          | block/counter24.v                                         |
+------------------+-----------------------------------------------------------+
| Flow             | OpenROAD flow scripts, platform sky130hd, block/config.mk |
+------------------+-----------------------------------------------------------+
| acf views added  | committed LEF and tt_025C_1v80 Liberty, built GDS,        |
|                  | through ADDITIONAL_LEFS, ADDITIONAL_LIBS, ADDITIONAL_GDS  |
+------------------+-----------------------------------------------------------+
| Constraints      | block/constraint.sdc: CLK at 20 ns, 4 ns on SCAN_IN and   |
|                  | the outputs, no timed path from WINDOW, CLR and SCAN_EN   |
+------------------+-----------------------------------------------------------+
| Floorplan        | core utilisation 40 %, placement density 0.60, the kit's  |
|                  | tap cells, OR_SEED 1                                      |
+------------------+-----------------------------------------------------------+
| Macro check      | block/macros.tcl fails ``make block`` when the routed     |
|                  | block holds a master of class BLOCK or PAD                |
+------------------+-----------------------------------------------------------+
| DRC and LVS      | routed check of signoff                                   |
+------------------+-----------------------------------------------------------+

The 20 ns constraint is far tighter than any ring oscillator of the sensor
needs. WINDOW, CLR and SCAN_EN are asynchronous and enter the synchronisers,
so no path from them is timed. LVS is taken from signoff because the flow's
own ``make lvs`` fails as installed.

7. Function Testbench
=====================

The Icarus Verilog testbench block/counter24_tb.v drives the ports only, with
a 100 ns clock that can be stopped and restarted, and places each change of an
asynchronous input at a stated offset from a rising edge. It runs on
block/counter24.v and on the final netlist of the flow, with the cells' own
Verilog models and the kit's functional models (FUNCTIONAL, UNIT_DELAY of
1 ns). block/simulate.tcl compiles one simulation for each case in
tests/cases/counter24/ and fails on a failed check, a case without a check, a
case that passes 20,000 edges, or any line of output that it cannot read.
Every expected value in a case was worked edge by edge from the rules above,
and the cases are listed below.

+--------------------+---------------------------------------------------------+
| Case               | Checks                                                  |
+====================+=========================================================+
| power_up           | every flop unknown, CLR without effect while the clock  |
|                    | is stopped, then the clear sequence gives 0             |
+--------------------+---------------------------------------------------------+
| count_windows      | windows of 1, 2, 37 and 4097 edges count exactly their  |
|                    | length                                                  |
+--------------------+---------------------------------------------------------+
| hold_running       | the count holds for 3103 edges with the clock running   |
+--------------------+---------------------------------------------------------+
| clear_arbitrary    | a counted state and a scanned-in 0xA5C3F0 clear with    |
|                    | the clock running                                       |
+--------------------+---------------------------------------------------------+
| serial_read_before | SCAN_EN rising 0.05 ns before an edge, framed serial    |
|                    | reads equal the parallel reads (0x000400 among them)    |
+--------------------+---------------------------------------------------------+
| serial_read_after  | the same with SCAN_EN rising 0.05 ns after an edge      |
+--------------------+---------------------------------------------------------+
| stop_restart       | the clock stopped three edges after WINDOW falls, the   |
|                    | serial read after the restart equals the parallel read  |
+--------------------+---------------------------------------------------------+
| stop_early         | the clock stopped one edge after WINDOW falls, or as it |
|                    | falls, advances the held count by exactly 1, or 2       |
+--------------------+---------------------------------------------------------+
| clear_late         | WINDOW rising one edge before CLR falls gives 36 for a  |
|                    | 37-edge window                                          |
+--------------------+---------------------------------------------------------+
| wrap               | 0x7FFFF8 counts to 0x800008, 0xFFFFF8 wraps to 0x000008 |
|                    | with OVERFLOW set, and a clear resets both              |
+--------------------+---------------------------------------------------------+

Two faults planted in copies of block/counter24.v must make the testbench
fail, and signoff runs both as faults: the carry into bit 13 taken from bit 11
(carry_broken), and SCAN_ACTIVE taken from the first SCAN_EN stage
(scan_active_first_stage).

8. Routed Block
===============

The figures below are those of the flow run of ``make block`` in CI on
commit ba7d5b1, with acf_sedff_gated_1 in bits 2, 8, 14 and 20 and
acf_sedff_recirc_1, redrawn at 30 sites in step 5b, in the other twenty bit
positions, read from the flow's final report (6_report.json) and routing
log. The timing is the flow's own analysis at tt_025C_1v80 with the acf
Liberty and the parasitics that OpenRCX extracted from the routed block, not
a sign-off. The same run took 92 s of wall time on two cores.

+-------------------------------+----------------------------------------------+
| Figure                        | Value                                        |
+===============================+==============================================+
| Cells placed                  | 193: 20 acf_sedff_recirc_1,                  |
|                               | 4 acf_sedff_gated_1, 7 kit flip-flops,       |
|                               | 73 kit gates, 41 buffers and clock buffers,  |
|                               | 48 tap cells                                 |
+-------------------------------+----------------------------------------------+
| Fill and decap cells          | 312                                          |
+-------------------------------+----------------------------------------------+
| Die area                      | 64.7 um x 64.7 um (4180 um\ :sup:`2`)        |
+-------------------------------+----------------------------------------------+
| Cell area in the core         | 2023 um\ :sup:`2` of 3716 um\ :sup:`2`       |
+-------------------------------+----------------------------------------------+
| Utilisation                   | 54.4 %                                       |
+-------------------------------+----------------------------------------------+
| Worst setup slack at 20 ns    | 14.48 ns                                     |
+-------------------------------+----------------------------------------------+
| Worst hold slack              | 0.33 ns                                      |
+-------------------------------+----------------------------------------------+
| Wire length                   | 2566 um (met1 1008, met2 1277, met3 255,     |
|                               | met4 25)                                     |
+-------------------------------+----------------------------------------------+
| Macros                        | none (block/macros.tcl)                      |
+-------------------------------+----------------------------------------------+

The utilisation exceeds the 40 % of the floorplan because the flow adds tap
cells, output buffers and the clock tree after the core is sized. DRC and
LVS of the routed GDS are checked by the routed check of signoff in every CI
run.

The picture below shows the routed block, drawn by block/picture.py from the
flow's final GDS of the same run (wells, diffusion, poly, li1 and the metal
layers).

.. image:: counter24.png
   :width: 100%
