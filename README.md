# acf

## 1. Design

acf is a SKY130 standard-cell library of low-energy scan-and-enable flip-flops that abut sky130_fd_sc_hd on its 2.72 um rows. Every cell is laid out in Magic from a hand-written column placement (Section 3) and signed off against a hand-written schematic. Release one answers which scan-and-enable topology costs least energy per clock at 1.8 V inside the frequency-to-digital counter of "A Fully-Integrated 71 nW CMOS Temperature Sensor for Low Power Wireless Sensor Nodes" (Section II-D), where most bits spend most clocks with enable low.

## 2. Build

The whole build, the sign-off and the study are made by one command:

    make

The unit tests run first and `make signoff` after them with:

    make test

Built files go under build/ only. The committed LEF views are copied from build/ by `make refresh`, which CI never runs.

## 3. Layout

Each cell's .mag under cells/ is the source of its layout, and no build step writes it. The layout of acf_sedff_recirc_1 was drawn from a column list written by hand (magic/draw/acf_sedff_recirc_1.py): the pairs of NMOS and PMOS devices, the width of every diffusion gap and the row of every poly contact. magic/draw/negotiate.py places those columns and wires li1 and met1 with a maze router, and magic/draw/paint.tcl paints the result in Magic and saves the .mag. The cell is redrawn with:

    python3 magic/draw/negotiate.py magic/draw/acf_sedff_recirc_1.py cells/sedff_recirc/acf_sedff_recirc_1.cdl build/acf_sedff_recirc_1.paint 16
    ACF_CELL=acf_sedff_recirc_1 ACF_SHAPES=build/acf_sedff_recirc_1.paint ACF_OUT=cells/sedff_recirc/acf_sedff_recirc_1 \
        magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic/draw/paint.tcl

The drawing scripts need Python with NumPy. They are a drawing aid, not part of the build or of CI.

## 4. Sign-off

The project needs `signoff`, which is installed on the machine (`signoff help` describes it). `make signoff` runs `signoff run signoff/acf.toml` on the views just built and then prints signoff/pending. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed on signoff/pending.

## 5. Tools

CI runs .ci/run, which checks the tools below, installs tcllib from Debian when it is missing, and calls `make test`.

| Tool | Use |
| --- | --- |
| magic | GDS, LEF and netlist of each cell |
| ngspice | characterisation and benches |
| openroad, sta | counter block and timing |
| yosys | counter block |
| netgen | LVS |
| klayout | DRC |
| signoff | sign-off of the library |
| tclsh with tcllib (tcltest, json) | tests and Tcl tools |
| sky130A in $PDK_ROOT | process kit |
