Merged extraction of the core
=============================

The channel and the core are simulated from build/merged/eupra_core.spice, the core's
extraction with its parallel fingers merged. Magic reports one MOS instance a finger, and BSIM4
evaluates every instance at every time step, so the instance count sets most of the CPU time of
a transient on the extracted core. layout/merge_fingers.py reads Magic's netlist and writes one
instance for each set of fingers that share the model, gate, bulk, length and the pair of drain
and source nets, in either order.

======================== ==================================================================
Parameter                Merged instance
======================== ==================================================================
w, ad, as, pd, ps        sum over the fingers, where a finger whose drain is the first
                         finger's source adds its ad and pd to the sums of as and ps
nf                       number of fingers
l, model, nets, name     those of the first finger
======================== ==================================================================

Every MOS with all four terminals on one net (a shorted dummy) is dropped. Every other line is
written as it was read and in its order, so the capacitors, MIMs and resistors are unchanged.

The extraction carries capacitance only, so the fingers of a device share all four nets and
merging them changes no connection. A dummy's junctions lie between one net and itself. The
kit's models read w as the total width of nf fingers, choose the model bin on w/nf, and scale
the mismatch term AGAUSS(0,1,1)/sqrt(l w mult) with the total width, so a merged instance draws
the mismatch of the whole device, as its schematic instance does. Copies made with m would share
one draw.

With permod = 1, BSIM4 subtracts nf times the effective finger width from each given perimeter
and clamps the result at zero. A finger whose pd or ps is below its width would therefore give
the merged device a smaller sidewall than it has on its own, and the script stops on such a
finger. It also stops on any MOS line it cannot read: a net count other than four, a model that
is not a kit MOS, a parameter other than w, l, ad, as, pd, ps and nf, a value that is no number,
or a missing w, l, ad, as, pd or ps. Note that signoff's match of a project netlist compares the
total width and not nf. A copy of the merged netlist with nf=1 on its two 29-finger devices
passed pex, so the finger count is held by tests/test_merge.py.

Build
-----

``make layout`` runs layout/core.py and then ``make merge``, which can also be run alone. It
deletes build/extracted/eupra_core.spice and build/merged/eupra_core.spice, runs ``signoff
extract signoff/eupra_core.toml eupra_core -D merged=`` and merges the result. The empty
``merged`` entry takes the core's extracted key away for this step, because signoff refuses a
configuration whose extracted netlist does not exist yet. signoff extract leaves an older
netlist in place when the match fails, hence the deletion.

When the layout does not match its schematic, ``make merge`` prints the mismatch and ends with
success without writing a netlist. The layout fault of signoff/eupra_core.toml is built with
``make layout``, and signoff counts a crash as no catch, so the build must succeed for lvs to
judge the faulty GDS. Every bench then fails on the missing netlist. Any other failure of the
extraction or the merge stops the build. The fault's row read, with the merge in place, the
same lvs failure as before (55 nets in the layout, 54 in the schematic, port fb_p lacking one
MIM top plate and one resistor end).

Netlists
--------

Counted at commit 9d11f8a.

============== ============= ================ ==== ========= ========== ================
Netlist        MOS instances shorted dummies  MIMs resistors capacitors capacitance (fF)
============== ============= ================ ==== ========= ========== ================
Magic's        352           32               11   13        582        6439.7
merged         66            0                11   13        582        6439.7
============== ============= ================ ==== ========= ========== ================

Gain bench
----------

The gain bench (three copies of the channel in one 400-cycle zero-IF transient) was run once at
tt and once at ss_hot on each netlist, at commit 9d11f8a, with the stock ngspice build
(FARM_NGSPICE=0), one thread a run and two runs at a time on an 8-core machine that other
ngspice runs shared. Magic's netlist was reached through a copy of signoff/eupra.toml whose
extracted key named build/extracted/eupra_core.spice. CPU is the user and system time of the
whole ``signoff sim`` command from /usr/bin/time, which includes signoff's match of the core.

====== ======= ======= ========== ======= ======== ============ =======
Corner Netlist cg_db   cg_5mhz_db bw_mhz  power_mw offset_lo_mv CPU (s)
====== ======= ======= ========== ======= ======== ============ =======
tt     Magic's 28.9454 28.5895    16.7527 18.6423  -0.00803     585
tt     merged  28.9424 28.5865    16.7522 18.6406  -0.00789     122
ss_hot Magic's 25.0996 24.8911    21.9483 15.0690  0.04114      510
ss_hot merged  25.0905 24.8819    21.9467 15.0707  0.04135      111
====== ======= ======= ========== ======= ======== ============ =======

The merged netlist reads the conversion gain 0.003 dB lower at tt and 0.009 dB lower at ss_hot,
in about a fifth of the CPU time.
