Drawn V-I stage
===============

eupra_vi is drawn by layout/vi.py, a klayout.db script that reads every device's size from
cells/eupra_vi.spice and writes build/gds/eupra_vi.gds with the top cell eupra_vi. It uses the
core script's resistor and MIM forms and draws its transistors in a form of its own, with each
gate contacted at both ends. The cell is 59.6 by 110.3 um (0.0066 mm2). A device missing from the
drawing stops the script.

.. image:: eupra_vi_layout.png
   :alt: layout of eupra_vi

Floorplan
---------

The two signal sides mirror each other about one vertical axis. The gate inputs are on the bottom
edge, toward the balun, and the drains on the top edge, toward the load primary. From the bottom
edge up, the cell contains:

- the match shunt xr1, lying across the axis between the two gate lines, and the gate tuning MIM
  xc1 above it;
- the device band, one p-tap ring around each side's pair (xm1, xm2) under its cascode (xm3, xm4)
  and the replica (xm5) under the replica cascode (xm8) on the axis;
- the feed pmos in one nwell with its n-tap ring, xm7 in one row and xm6 and xm9 above it;
- the shift resistor xr2 across the axis;
- the decoupling MIMs xc3 (gct) and xc4 (casc) side by side, their top plates toward the lines
  that rise along the axis;
- the load tuning MIM xc2 between the two drain lines.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
     - Net inside the cell
   * - gp, gn
     - bottom, 9 um apart about the axis
     - met3
     - gate lines to the inner end of each pair's lower gate strip, with xr1 and xc1 on them
   * - gct
     - bottom, on the axis
     - met3, then met2 under xc1
     - replica gate, shift resistor, xm9 drain and xc3
   * - vss
     - bottom, 28.0 um either side of the axis
     - met3
     - the device band's ring and source straps, and the lower plates of xc3 and xc4
   * - dp, dn
     - top, 29.5 um either side of the axis
     - met3
     - cascode drains and the two plates of xc2
   * - vdd, ib_vi
     - top, 21.3 um left and right of the axis
     - met3, then met2 under the MIMs
     - feed sources and n-tap ring, feed gates and the diode xm6

Transistors
-----------

Every transistor is drawn as vertical gate fingers across one horizontal diffusion. A poly bar
runs below and above the diffusion, so that each finger is contacted at both ends, and each bar
lies under its own met1 strip. Sources rise to a met2 strap over the lower half of the
diffusion and drains to one over the upper half. In the cascodes (xm3, xm4, xm8) each source
and drain column keeps its met1 only over its own strap, and li1 carries the far half of its
current. Full met1 columns put 32.5 fF between cp and dp, and with the capacitance at cp this
turned the stage's output conductance at 2.45 GHz negative at ss_hot and ss_hot_rc (design
failures, V-I output conductance). The staggered columns leave 15.0 fF. The pair's drain strap and its cascode's source
strap are one met2 sheet (cp, cn), and the pair's source strap runs across the axis through the
replica's source, which puts the two sides' sources and the replica's on one strap. That strap
is doubled on met3 on each side, clear of the gct line on the axis.

.. list-table::
   :header-rows: 1

   * - Device
     - Fingers
     - Finger width
     - L
     - Model
   * - xm1, xm2 (pair)
     - 48
     - 5 um
     - 0.15 um
     - nfet_01v8_lvt
   * - xm3, xm4 (cascode)
     - 32
     - 5 um
     - 0.15 um
     - nfet_01v8
   * - xm5 (replica)
     - 6
     - 5 um
     - 0.15 um
     - nfet_01v8_lvt
   * - xm8 (replica cascode)
     - 4
     - 5 um
     - 0.15 um
     - nfet_01v8
   * - xm7, xm9, xm6 (feed)
     - 29, 9, 4
     - 8 um
     - 1 um
     - pfet_01v8

The lower gate strip of each pair is doubled on met2 and fed from the gate line at the pair's
inner end. The upper strip is joined to it at both ends. The cascode gates of both sides and the
replica cascode share continuous met1 strips across the axis.

Resistance estimates
--------------------

The script prints its estimate of the gate resistance and the source return of each side. The
finger term assumes contacts at both ends of each finger, R_sq W / (12 L nf). The strips,
straps and half columns are taken as lines fed at one end with their current spread evenly
along them, which gives a third of their end-to-end resistance. Sheet resistances are the
kit's: poly 48.2, li1 12.8, met1 and met2 0.125, met3 0.047 ohm/sq.

.. list-table::
   :header-rows: 1

   * - Path, one side
     - Estimate
   * - pair fingers, poly
     - 2.79 ohm
   * - pair gate strips, met1 and met2
     - 0.52 ohm
   * - gate line from the pin to the strips, met3
     - 1.25 ohm
   * - cascode fingers, poly
     - 4.18 ohm
   * - cascode source columns, li1 over their unstrapped half
     - 0.92 ohm
   * - cascode drain columns, li1 over their unstrapped half
     - 0.98 ohm
   * - source strap along the pair, met2 and met3
     - 0.12 ohm
   * - source strap from the pair to the axis, met2 and met3
     - 0.08 ohm

The pair's gate resistance is thus about 3.3 ohm a side, against about 170 ohm of gate
reactance a side at 2.45 GHz (twice the differential input capacitance less xc1), and its source
return to the axis about 0.2 ohm. These resistances are
not simulated. The kit's MOS models have no gate resistance (rgatemod = 0) and the extraction
carries capacitance only, so no figure of the V-I stage or the channel contains them.

Extraction
----------

Magic's netlist holds one MOS instance a finger, 212 in all, which layout/merge_fingers.py
merges into nine. The extraction adds 693 fF of wiring capacitance. The largest loads on the
signal nets are given below, each side within 1.5 fF of its mirror.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted wiring capacitance
     - Largest part
   * - gp, gn
     - 37.1, 37.4 fF
     - 23.7 and 23.4 fF to vss
   * - cp, cn
     - 80.1 fF each
     - 50.4 fF to vss, 15.0 fF to the drain
   * - dp, dn
     - 46.5, 48.0 fF
     - 15.0 fF to the cascode source, 14.0 and 15.9 fF to vss

Block rows
----------

signoff/eupra_vi.toml holds two rows on the block alone, run by the vi_block bench on the
merged extraction. The bench drives the gates differentially about gct, holds both drains at
vdd and feeds ib_vi the 21.0 uA that the channel's bias block gives at tt. vi_gm holds the
transconductance a side at 2.45 GHz at 25 mS or more. vi_input_capacitance holds the
differential input capacitance within the window over which the channel's S11 stays at or below
-10 dB, which was found by adding capacitance across gp and gn in the channel's s11 bench at
tt, ss_cold and ff_cold. The row's reason gives each corner's window.

.. list-table::
   :header-rows: 1

   * - Corner
     - gm a side
     - Input capacitance
     - Shunt conductance
     - Pair current
   * - tt
     - 25.18 mS
     - 243.7 fF
     - 1.21 mS
     - 1.598 mA
   * - ss_cold
     - 29.26 mS
     - 252.9 fF
     - 1.10 mS
     - 1.566 mA
   * - ff_cold
     - 30.01 mS
     - 235.0 fF
     - 1.38 mS
     - 1.611 mA
