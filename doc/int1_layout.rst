INT1 layout
===========

The first integrator is drawn by a Magic script from the kit's own device generators, and every bench that includes INT1 simulates its extracted netlist. The schematic, cells/int1.spice, stays the LVS reference and carries no estimated wire loads any more. The other blocks stay schematic with their estimates.

Floor plan
----------

The cell is 345.6 um wide and 196.0 um high, 67,716 um2 by signoff's int1.area_um2. The capacitor array takes the top 154 um. Below it, a routing channel of Metal3 tracks joins the array to one strip that holds A1 and A2 on the cell's axis and the switches of the p side to their left and of the n side to their right.

.. image:: figures/int1_layout.png

The picture is generated from build/layout/int1.gds by `make layout-png` (layout/render.py with KLayout and the kit's layer colours).

Capacitors
----------

Every capacitor of INT1 is a number of one unit, a cap_cmim of 12.8 um by 12.8 um (0.248 pF), so that every ratio holds with the edge capacitance included. C_S is 2 units a side, C_F 16, C_H 4, C_T 4 and C_C 10, so b1 = C_S/C_F is 2/16 and C_C is 2.48 pF, up from 1.7 pF, for the reason given under Results. The 72 units fill a 6 by 12 array, quad-symmetric about its centre, so that every capacitor of each side has its centroid at the array's centre, inside a full ring of dummies with both plates on vss.

.. list-table:: Unit map, top row first (S, F, H, T, C are C_S, C_F, C_H, C_T, C_C; p or n the side)
   :header-rows: 0

   * - Cp Tp Hp Fp Fp Fp Fn Fn Fn Hn Tn Cn
   * - Cp Cp Fp Fp Hp Fp Fn Hn Fn Fn Cn Cn
   * - Tp Cp Cp Fp Fp Sp Sn Fn Fn Cn Cn Tn
   * - Tn Cn Cn Fn Fn Sn Sp Fp Fp Cp Cp Tp
   * - Cn Cn Fn Fn Hn Fn Fp Hp Fp Fp Cp Cp
   * - Cn Tn Hn Fn Fn Fn Fp Fp Fp Hp Tp Cp

The map and the centroids were read back from the unit names in the .mag file that the script writes, every group's centroid at row 2.5 and column 5.5. A2's inputs (bottom plates of C_T) sit beside the same side's outputs (bottom plates of C_C), whose coupling of about 10 fF is negative feedback around A2 and costs it a little gain, and not beside the opposite side's, where it would feed A2 back positively. Top plates go up through the MIM contact to TopMetal1 tabs, bottom plates out on Metal5 tabs, each to a vertical Metal4 track in the channel beside its column. The tracks come down to horizontal crossbars under the array and to the pins on the array's bottom edge. Only the summing nodes (sp, sn) and the held plates (cfp, cfn) run between vss shields, 1 um away, with their crossbars on Metal3. Every other track and crossbar is at least 1 um from its neighbours, unshielded, and only as long as its units need, because shields beside A2's inputs and outputs cost INT1 its phase margin (failure note Capacitor array wiring on A2's nodes).

Amplifiers and switches
-----------------------

A1 and A2 are drawn by the same procedure, with every unit of fdamp a separate sg13_lv device of the generator, drain to the left, never flipped. Each side's inverters sit in columns mirrored about the amplifier's axis, and the common-mode inverters sit on it. nMOS stand on a ptap strip on vss and pMOS in one n-well tied to vbp. A1 is 27.0 um by 13.9 um and A2 27.0 um by 18.9 um.

The 26 switches keep their schematic sizes, each a generator device with its drain and source brought out on Metal1 to its own via, so that the three Metal2 stubs of a device clear each other. The n side repeats the p side's order in mirror and swaps drain and source, so that each net keeps its place. The two pMOS pass gates of each side stand in an n-well tied to vdd.

Channel
-------

Every terminal of the strip comes up on a Metal2 stub and every array pin down on a Metal4 stub to its net's Metal3 track. The tracks are packed into rows by their left ends, except for the summing nodes, the held plates, A1's inputs (h1p, h1n) and A2's inputs (t2p, t2n), which take rows of their own between vss shields next to the array. The script stops with an error if two nets of one row would overlap. The vss tracks are strapped at both ends of the channel to the vss rail along the bottom of the strip.

Ports
-----

Every port of int1 is labelled on its Metal3 track in the top cell, and vss on the Metal1 rail at the left end of the strip.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - vinp, vinn, dacp, dacn
     - input and dac sides of the pass gates
   * - x1p, x1n
     - INT1's outputs
   * - h1p, h1n and h1p_b, h1n_b
     - C_H's top plates and A1's inputs, two nets that the top cell joins
   * - a1cm, a1cm_b, a2cm, a2cm_b
     - the common-mode pairs of A1 and A2, joined by the top cell
   * - vinv, b1, b1e, b2, g1n, g2n
     - switch reference and switch gates
   * - vdd, vdda, vss, vbp
     - pass-gate wells, amplifier supply, ground, pMOS body bias

Build and sign-off
------------------

`make layout` runs layout/int1.tcl in a fresh build/layout, because the kit's generators name their cells at random and Magic reloads any .mag that it finds. `make extract` takes Magic's extraction through `signoff extract` with layout/extract.toml and folds the parallel units of each transistor into one device with m, as the schematic has them, into build/extracted/int1_merged.spice (subvolt/merge.py). Drawn as separate devices, the amplifiers' 72 units would cost a model evaluation each, and a 20-clock run of mod_dc at tt took 110 s of CPU against 95 s on the schematic. Shorted dummy capacitors are dropped. Both signoff configurations simulate the merged netlist, which signoff checks against the schematic.

signoff/int1.toml, of kind analog, holds INT1 alone: DRC in the kit's KLayout deck, LVS with netgen, and its own row, int1_offset_drawn, the input-referred offset of the extracted INT1 at every corner with the specification's limit of 1.5% FS. Its planted fault, tests/faults/caps_pin_via_missing.patch, drops the via from each crossbar to its pin under the array, which leaves every signal pin of the array floating, and LVS must fail.

Results
-------

The figures below compare the extracted INT1 with its schematic at each corner, each from one `signoff sim signoff/subvolt.toml BENCH --corner CORNER` run without mismatch on the netlist of this landing, with `--schematic` for the schematic columns. The schematic no longer carries wire loads. The x1 waveforms behind the step figures were not read in this landing.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - tt, extracted
     - tt, schematic
     - ss_cold, extracted
     - ss_cold, schematic
     - ff_hot, extracted
     - ff_hot, schematic
   * - INT1 phase margin, stability (45 deg or more)
     - 50.8
     - 52.7
     - 53.9
     - 55.5
     - 50.0
     - 51.9
   * - INT1 step at 10% FS, int1_offset (within 1%)
     - +0.89
     - -0.14
     - -12.3
     - -20.3
     - -1.81
     - -1.47
   * - INT1 offset at nominal, int1_offset (% FS, within 1.5)
     - -0.025
     - -0.000016
     - +0.0077
     - +0.000019
     - -0.038
     - -0.0000055
   * - INT1 state lost in a clock, int1_hold (within 0.25%)
     - -0.105
     -
     - 1.45
     -
     - 0.387
     -
   * - INT2 phase margin (45 deg or more)
     - 92.3
     - 92.3
     - 90.8
     - 90.8
     - 99.4
     - 99.4
   * - Common-mode margin, worst amplifier (45 deg or more)
     - 85.4
     - 85.4
     - 91.6
     - 91.7
     - 83.8
     - 83.9

The step and the leak stay pending at ss_cold and ff_hot, as they were on the schematic (failure notes INT1 held-plate leakage and INT1 step too large at ss, 0.44 V, 0 C). The layout moves the step at tt from -0.14% to +0.89%. With 8 units of C_C, runs on copies of the extracted netlist with groups of couplings removed placed such an excess in couplings of x1 to A1's inputs, since shielded, and between C_S's plates and the summing node (failure note Capacitor array wiring on A2's nodes); the present excess was not broken down again. The hold bench was not run on this schematic. The INT1 bench of the analog configuration, int1_drawn, holds vinv as its two kit transistors and x1's load as INT2's sampling capacitors without their switches, and read an offset of -0.016 to -0.038% FS over the three corners in `signoff run signoff/int1.toml`. The modulator's rows with INT1 extracted are in the README's results, from CI.

Extracted capacitance
---------------------

The figures below are the sums of the C lines of build/extracted/int1_merged.spice on each net, by `python3 -m subvolt.netcap`, against the estimates that the schematic carried before it was drawn. Ground is vss, and coupling covers every other net, supplies included. The n side is within 3% of the p side.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted to vss (fF)
     - Coupled (fF)
     - Largest couplings (fF)
     - Former estimate (fF)
   * - sp, summing node
     - 156.6
     - 60.2
     - cfp 28.3, h1p 10.6, sn 7.3
     - 19
   * - cfp, held plate
     - 150.1
     - 51.0
     - sp 28.3, cfn 6.9, x1n 3.3
     - 60
   * - csp, sampled plate
     - 17.9
     - 41.7
     - csn 11.9, g1n 5.3, vinv 3.9
     - 7.5
   * - h1p, C_H to A1
     - 36.8
     - 47.6
     - h1n 21.5, sp 10.6, o1p 5.1
     - 2
   * - h1p_b, A1's input
     - 2.2
     - 5.0
     - a1cm_b 1.9, vbp 1.4, o1p 1.1
     - 0
   * - o1p, A1's output
     - 38.2
     - 88.8
     - x1n 39.0, t2n 22.2, o1n 5.6
     - 2
   * - t2p, A2's input
     - 49.3
     - 49.7
     - o1n 23.5, x1p 9.9, t2n 3.4
     - 15
   * - x1p, INT1's output
     - 54.9
     - 94.1
     - o1n 40.5, x1n 15.4, t2p 9.9
     - 30

The summing nodes and held plates carry most of their load from their shields. About 1.3 fF of each unit's coupling between its plates is TopMetal1 over its own Metal5 plate, which Magic extracts beside the kit's MIM model, so it adds to each capacitor in proportion to its units and leaves the ratios as they are.
