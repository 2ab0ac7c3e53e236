INT1 layout
===========

The first integrator is drawn by a Magic script from the kit's own device generators, and every bench that includes INT1 simulates its extracted netlist. The schematic, cells/int1.spice, stays the LVS reference and carries no estimated wire loads any more. The other blocks stay schematic with their estimates.

Floor plan
----------

The cell is 336.6 um wide and 195.2 um high (65,683 um2, signoff's int1.area_um2). The capacitor array takes the top 154 um. Below it, a routing channel of Metal3 tracks joins the array to one strip that holds A1 and A2 on the cell's axis and the switches of the p side to their left and of the n side to their right.

.. image:: figures/int1_layout.png

The picture is generated from build/layout/int1.gds by `make layout-png` (layout/render.py with KLayout and the kit's layer colours).

Capacitors
----------

Every capacitor of INT1 is a number of one unit, a cap_cmim of 12.8 um by 12.8 um (0.248 pF), so that every ratio holds with the edge capacitance included. C_S is 2 units a side, C_F 16, C_H 4, C_T 4 and C_C 8, so b1 = C_S/C_F is 2/16 and C_C is 1.98 pF, up from 1.7 pF, for the reason given under Results. The 68 units stand in a 6 by 12 array, quad-symmetric about its centre, so that every capacitor of each side has its centroid at the array's centre, inside a full ring of dummies with both plates on vss.

.. list-table:: Unit map, top row first (S, F, H, T, C are C_S, C_F, C_H, C_T, C_C; D a dummy; p or n the side)
   :header-rows: 0

   * - Cp Tp Hp Fp Fp Fp Fn Fn Fn Hn Tn Cn
   * - Cn Cn Fp Fp Hp Fp Fn Hn Fn Fn Cp Cp
   * - Tp Cp Dp Fp Fp Sp Sn Fn Fn Dn Cn Tn
   * - Tn Cn Dn Fn Fn Sn Sp Fp Fp Dp Cp Tp
   * - Cp Cp Fn Fn Hn Fn Fp Hp Fp Fp Cn Cn
   * - Cn Tn Hn Fn Fn Fn Fp Fp Fp Hp Tp Cp

The map was read back from layout/caps.tcl. Top plates go up through the MIM contact to TopMetal1 tabs, bottom plates out on Metal5 tabs, each to a vertical Metal4 track in the channel beside its column. The tracks come down to horizontal crossbars under the array and to the pins on the array's bottom edge. Only the summing nodes (sp, sn) and the held plates (cfp, cfn) run between vss shields, 1 um away, with their crossbars on Metal3. Every other track and crossbar is at least 1 um from its neighbours, unshielded, and only as long as its units need, because shields beside A2's inputs and outputs cost INT1 its phase margin (failure note Capacitor array wiring on A2's nodes).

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
     - 158.0
     - 57.4
     - cfp 28.3, h1p 10.6, sn 7.3
     - 19
   * - cfp, held plate
     - 152.9
     - 47.7
     - sp 28.3, cfn 6.9, csp 3.3
     - 60
   * - csp, sampled plate
     - 17.9
     - 41.7
     - csn 11.9, g1n 5.3, vinv 3.9
     - 7.5
   * - h1p, C_H to A1
     - 39.6
     - 44.4
     - h1n 21.5, sp 10.6, t2n 3.8
     - 2
   * - h1p_b, A1's input
     - 2.2
     - 5.0
     - a1cm_b 1.9, vbp 1.4, o1p 1.1
     - 0
   * - o1p, A1's output
     - 31.7
     - 69.9
     - x1n 28.9, t2n 22.0, o1n 3.7
     - 2
   * - t2p, A2's input
     - 49.0
     - 49.2
     - o1n 23.1, x1p 9.8, t2n 3.4
     - 15
   * - x1p, INT1's output
     - 46.7
     - 70.9
     - o1n 28.7, t2p 9.8, x1n 8.6
     - 30

The summing nodes and held plates carry most of their load from their shields. About 1.3 fF of each unit's coupling between its plates is TopMetal1 over its own Metal5 plate, which Magic extracts beside the kit's MIM model, so it adds to each capacitor in proportion to its units and leaves the ratios as they are.
