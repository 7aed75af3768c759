Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the
plan. Each finding below was worked as a concrete case. The table keeps the failing case, its
severity, the fix taken, and the test or signoff run that covers it. Rows, benches and figures
are those of the signoff configuration (signoff/eupra.toml and its locked limits).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With the lo running the ota sees Z_bb = 2 R_on + (8/pi^2) TCR_mix. At a TCR of 2.3 times
       the mixer resistance Z_bb was 80 to 180 ohm, the ota noise gain 14 to 30, and the noise
       figure 13 to 19 dB, while a held-mixer .noise showed 7.6 dB.
     - serious
     - Z_bb at least 0.5 kohm at every corner, ota noise at most 2.5 nV/rtHz, and the estimate
       applies the noise gain 1 + 2 R_f / Z_bb explicitly.
     - noise bench at all five corners prints zbb_ohm and ota_share; row zbb.
   * - R2
     - A double-sideband figure was held, while a radar beat in one real channel sees both
       sidebands' noise in one sideband.
     - serious
     - The noise rows hold the single-sideband figure, the double-sideband one is printed beside it.
     - noise bench prints nf_db and nf_dsb_db; rows noise_figure and noise_figure_stretch read nf_db.
   * - R3
     - At VCM = 0.6 V the switches had 0.1 to 0.3 V of overdrive at ss, -40 C, 1.62 V, and 25 ohm
       needed 19 to 48 mW.
     - serious
     - VCM = 0.45 +/- 0.05 V, switches sized with the DAC lift, lobuf budgeted at 3.0 mA.
     - ron bench, row switch_ron at every corner (met at ss_cold, open at ss_hot); row
       supply_power at tt.
   * - R4
     - A pfet_01v8 pair needs 1.26 V of source-gate voltage at ss, -40 C against 0.85 V, and with
       the pair off the DAC current through R_f holds both outputs near vdd.
     - serious
     - pfet_01v8_lvt pair of at least 60 um2 a device, and a start-up row.
     - startup bench at all five corners, from a supply ramp and from both outputs at vdd with
       code 11111; rows startup, startup_cm_final and startup_cm_ref.
   * - R5
     - A loaded input Q of 3 with MIM and res_high_po high gave -6.4 dB S11 at ss_hot.
     - serious
     - Loaded Q at most 2.
     - s11 row at all five corners, ss_hot_rc included.
   * - R6
     - Slow devices at 125 C and 1.62 V with res_high_po low lost 3.7 dB against the same corner
       with resistors high, and the corner set had only the latter.
     - serious
     - ss_hot takes low passives, ss_hot_rc high; the gain budget keeps 3 dB there.
     - gain rows at all five corners.
   * - R7
     - The low Z_bb lowers the tia's feedback factor, so the lo-running bandwidth was 4 to 6 MHz
       while the held-mixer .ac showed more than 10 MHz.
     - serious
     - Z_bb at least 0.5 kohm and ota GBW at least 200 MHz.
     - if5 bench at tt (rf tone at f_LO + 5 MHz) against gain.cg_5mhz_db; goal
       gain_5mhz_agreement_db within 1 dB.
   * - R8
     - The reference's Q_EQ expression tends to zero as k goes to zero, against TCR = omega Q_P L_P.
     - serious
     - Q_EQ = Q_P with L_EQ as in the reference.
     - tests/test_model.py: the k-to-zero limit, the large k^2 Q_P Q_S limit against the
       coupled-inductor impedance maximised directly, and the tuning search; the model bench
       prints tcr_ohm beside tcr_ac_ohm from an .ac of the load at every corner.
   * - M1
     - With the lo stopped at equal levels all four switches can be on, which shorts the ota
       inputs and saturates the output.
     - minor
     - lobuf turns every switch off for equal inputs.
     - lostop bench at tt with mismatch samples; rows lo_stopped_cm and lo_stopped_offset.
   * - M2
     - The R_f C_f pole moves 26 %, not 20 %, with the resistor's temperature coefficient.
     - minor
     - Held-mixer bandwidth floor of 11 MHz at tt.
     - if_bandwidth row at all five corners, ss_hot_rc included.
   * - M3
     - The kit pairs its passive corners with typical devices only.
     - minor
     - signoff swaps the passive corner into the ss and ff device sections; no bench loads a model
       section.
     - every bench; the corner table of the locked limits.
   * - M4
     - A plain binary search can stop one step from the best code and leave 1.5 mV.
     - minor
     - The search compares its last code with the neighbour.
     - tests/test_trim.py, offsets on both sides of a code boundary in both orders.
   * - M5
     - The match and balun add 1.3 to 1.55 to the noise factor, and the V-I term needed gamma
       below 0.7.
     - minor
     - n about 3 and a redrawn budget.
     - noise bench prints f_rf_db, the front end's own noise factor, at every corner.
   * - M6
     - The noise gain multiplies the ota offset, which the held-mixer trim does not see.
     - minor
     - The gain bench prints the rf-off output as the offset with the lo running.
     - gain bench, figure offset_lo_mv at every corner.
   * - M7
     - With 60 ps edges all switches are off for about a quarter of each period at ss_cold.
     - minor
     - lobuf places its crossing near the switch threshold.
     - gain rows at ss_cold.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A start-up row timed to the final value passes a channel that stays latched at vdd: the
       outputs start there and never move, or follow a supply ramp.
     - serious
     - Settling is timed against a dc operating point with the same code whose common mode is
       checked, and the final common mode must lie within 0.40 to 0.50 V.
     - startup bench; rows startup, startup_cm_ref and startup_cm_final at every corner, and
       output_cm_mismatch over mismatch samples.
   * - S2
     - The Z_bb formula assumes a constant baseband current, but the shunts hold the ota inputs at
       constant voltage, so the load's impedance at 3 and 5 f_LO counts and Z_bb can fall to
       0.24 kohm.
     - serious
     - Z_bb is measured from a transient of the switching mixer and load with 10 mV across the if
       ports and the average current, and that value is used in the noise estimate.
     - noise bench at every corner; row zbb.
   * - S3
     - The core is never assembled: the wires between mixer, ota, cmfb and dac are neither drawn,
       compared nor loaded, so a core with swapped DAC outputs passes every leaf's checks.
     - serious
     - The core, eupra_core, holds the mixer quad, ota, cmfb, tia feedback and DAC with their
       interconnect and both loop breaks as ports. The channel instantiates it, and it is drawn,
       compared and extracted.
     - signoff/eupra_core.toml (DRC, LVS and a row on the core alone); every channel bench runs on
       the extracted core.

Review of the core plan
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Opening the strap between if_p and fb_p takes C_f in series with the input node, about
       5 pF, off each ota output, so a loop with 45 degrees reads 72 to 80. The cmfb strap has the
       same defect with the load gates.
     - serious
     - No bench opens a strap. The loop bench inserts Middlebrook's double injection at both
       strap pairs of the core (fb_p to if_p, fb_n to if_n, cmc_ota to cmc_cmfb).
     - loop bench, rows ota_pm_dm and ota_pm_cm at every corner; tests/test_loop.py runs the
       bench's own injection and margin arithmetic on two-pole loops of known margin.
   * - C2
     - The common-mode margin read 52.5 degrees at ff, 1.62 V, 125 C with passives low, a
       crossing that CI never ran.
     - serious
     - The cmfb was mended there (design failures), and that crossing runs in CI.
     - rows crossing_pm_dm, crossing_pm_cm, crossing_startup and crossing_startup_cm on ff_cold
       at 125 C and 1.62 V.
   * - C3
     - With about 380 extracted fingers the longest run becomes 8 to 16 minutes and a whole run 80
       to 160 CPU minutes.
     - serious
     - Few, wide fingers everywhere but the switches, the first extracted gain run timed, faults
       aimed at short benches and at LVS.
     - the timed extracted gain run and the whole CI time, in the results section of the README.
   * - C4
     - lobuf spends two to three times the CV2f of its load, so the power margin covers about
       40 fF a line.
     - moderate
     - lobuf's cost was measured at 16.4 uW per fF a line at fixed sizes, and its power was
       recovered to 18.10 mW for the channel at tt with the extracted lines (18.75 mW with 40 fF a
       line more); the extracted LO lines load it in every channel run.
     - row supply_power at tt on the extracted core.
   * - C5
     - The net between each coupling MIM and its switches lies inside the core.
     - minor
     - mix_p and mix_n are core ports.
     - ron bench at every corner, at the held operating point, on the extracted core; row
       switch_ron.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The ota's input offset reaches the output with gain 1.0 held and 3.09 with the lo running,
       while the DAC step is the same in both, so a held-mixer trim leaves about twice the ota
       offset with the lo running. The gain bench's offset_lo_mv is a nominal figure.
     - serious
     - The specification's held-mixer trim and rows stay. The trim search can finish with a
       lo-running transient at the chosen code, and the trim procedure no longer claims a noise
       gain of one in operation.
     - offset_lo bench, rows offset_lo_running (at most 8 mV) and offset_lo_running_untrimmed
       over 10 mismatch samples at tt; tests/test_trim.py holds the lo-running figures on a
       stand-in with a known answer.
   * - D2
     - The cmfb error pair ran in triode at ss_hot and ss_hot_rc (0.099 V across it against a
       Vdsat of 0.161 V).
     - serious
     - An l = 1 um pair with its bodies on vdd, wider first-stage loads that lower cmc, and a vcm
       that moves less with the supply (design failures).
     - headroom bench, row headroom_cmfb_pair at every corner and in make crossings; loop,
       startup and lostop rows; output_cm_mismatch over mismatch samples, still open by 2 mV at
       ff_cold (signoff/pending).
   * - D3
     - Extra capacitance on the lo lines costs about 16 uW per fF, and lobuf drew 5.1 mA against
       3.0 mA, partly shoot-through.
     - serious
     - lobuf rebuilt with NAND gating and four stages a phase; its cost per femtofarad and the
       attempts are in the design failures.
     - row supply_power at tt on the extracted core.
   * - D4
     - With both lo inputs low every switch is off even without the equal-input detector, so the
       lo-stopped rows could not fail; with both high and no detector the output moved 161 mV.
     - serious
     - The lostop bench runs both equal states and judges the switch gates in each.
     - rows lo_stopped_cm, lo_stopped_offset, lo_stopped_high_cm and lo_stopped_high_offset over
       5 mismatch samples, lo_stopped_gate_low and lo_stopped_gate_high at every corner.
   * - D5
     - The bias mirrors sat at or below Vdsat because the lvt cascodes' gates sat on ibias.
     - moderate
     - The reference current drops across a shift resistor that sets the cascode gates above the
       mirror gates, and the bottom devices run at about 0.1 to 0.15 V of overdrive.
     - headroom bench, rows headroom_bias, headroom_tail and headroom_tail_cascode at every
       corner.
   * - Drive
     - The trim deck tied ibias's 1 Mohm to ground while every other bench put it across the
       source.
     - minor
     - One port-drive file (benches/drive.sp) that every channel deck and the trim search include.
     - every channel bench.
   * - Ron
     - The ron bench held the channel at 0.48 V while the held operating point sat at 0.427 V at
       ss_hot and 0.519 V at ff_cold.
     - minor
     - The ron bench drives a test current into the core's mix_p port at the channel's own held
       operating point.
     - ron bench at every corner; it prints channel_v.
   * - S11
     - The s11 bench fed the V-I stage from an ideal 20 uA instead of the bias block.
     - minor
     - The s11 bench drives the whole channel through the port drive.
     - s11 row at every corner.
   * - Setup
     - On a fresh machine the README's test command failed with 'No module named pytest'.
     - minor
     - The test command (make test) builds its own environment from requirements.txt, and .ci/run
       calls it.
     - .ci/run on a fresh clone with an empty HOME.

Review of the signed-off channel
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - The OTA tail mirrored its own bias diode and the CMFB tails another, and the degenerated
       CMFB turns a fractional error between them into about 0.5 V times that error at the
       output (12.6 mV sigma at tt, 59 % of it the OTA's diode). output_cm_mismatch skipped
       ss_hot, where ten extracted samples read 0.392 to 0.430 V.
     - serious
     - One bias reference sets the OTA tail and both CMFB tails, the CMFB output diodes and the
       vcm source are larger, and vcm is re-centred (design failures, third round).
     - row output_cm_mismatch over 10 mismatch samples at all five corners; make crossings
       (doc/crossings.rst).
   * - E2
     - At ss_cold the OTA tail cascode sat 12 mV above Vdsat, and 2 mV of threshold on the CMFB
       output diode turned the common-mode loop's dc gain negative in one sample of ten.
     - serious
     - A shorter, wider input pair, a shorter cascode and a re-centred cascode bias keep the
       cascode more than 0.1 V above Vdsat at ss_cold at the highest common-mode sample
       (design failures).
     - rows pm_dm_mismatch, pm_cm_mismatch, dm_feedback_sign and cm_feedback_sign over 10
       samples at all five corners; headroom_cmfb_pair_mismatch, headroom_bias_mismatch,
       headroom_tail_mismatch and headroom_tail_cascode_mismatch over 10 samples at ss_cold.
   * - E3
     - The noise estimate counted the OTA input pair's noise at 2.45 GHz, which never reaches
       the IF, and left out the front end's noise folded from 3 f_LO and 5 f_LO.
     - moderate
     - The RF-side term leaves out every core device. A second estimate, nf_folded_db, adds the
       front end's .noise at 3 f_LO and 5 f_LO weighted by 1/9 and 1/25.
     - noise bench at all five corners prints nf_db, nf_folded_db, rf_core_share and each
       band's share; row noise_figure reads nf_db, the reported row noise_figure_folded reads
       nf_folded_db; tests/test_noise.py holds the folded sum on known bands.
   * - E4
     - The model's gain divided out its own input network and g_m through a ratio taken from
       the transistors' mixer current, so model_agreement tested only 2/pi and Z_T.
     - serious
     - The gain is built from the blocks alone: the input network, g_m at 2.45 GHz, the load's
       Norton equivalent at the mixer port from its windings with the V-I stage's output
       admittance and the core's coupling network, the share against 2 R_on, 2/pi, Z_T and
       s_bb. No measured mixer current enters it, and the model bench prints each term.
     - row model_agreement at all five corners; tests/test_model.py (a Norton source of known
       answer, the share against a network solve, the printed terms against the gain).
   * - E5
     - A dead or stuck DAC bit passed every offset row, because the untrimmed offset is far
       inside 8 mV.
     - serious
     - A bench of the DAC's 31 code steps at the held operating point.
     - row dac_step at tt at -40, 27 and 125 C; planted fault dac_inject_gate_swap (an inject
       switch typed with its dump switch's gate) caught by it; tests/test_dacstep.py.
   * - F1
     - A whole run took about 205 CPU minutes, and the planted compression fault reran the
       model bench with its zero-IF transient at five corners.
     - serious
     - p1db and iip3_stretch read the linearity bench, which runs no transient, so the fault
       reruns only that. Transient and operating-point decks use KLU, and the trim search
       measures each held operating point once and starts each one with source stepping
       (design failures).
     - the CPU minutes of each bench in the README, from the run that made its tables.
   * - F2
     - With TCR_mix of kilohms against 2 R_on under 50 ohm, the share term hides TCR.
     - serious
     - The V-I stage's complex output admittance and the coupling network enter the Norton
       equivalent, and the model's TCR is held against the .ac of the tuned load.
     - row model_tcr at all five corners; the half-TCR case of tests/test_model.py.
   * - F3
     - A drawn V-I stage's gate resistance is simulated nowhere, and twelve fingers of 20 um a
       side would give about 180 ohm against about 200 ohm of gate reactance at 2.45 GHz.
     - serious
     - Fingers of 5 um contacted at both ends, about 3.3 ohm a side with their strips, which
       layout/vi.py prints with the source return (drawn V-I stage, resistance estimates). The
       V-I stage has a configuration of its own with rows on the block alone.
     - rows vi_gm and vi_input_capacitance at tt, ss_cold and ff_cold on the extracted V-I
       stage; the resistances themselves stay unsimulated.
   * - F4
     - A reference from vdd and sheet resistance cannot hold the window at every crossing.
     - moderate
     - The window stays; the five corners hold over mismatch, and a crossing outside it is
       listed with its figure.
     - row output_cm_mismatch; make crossings (doc/crossings.rst, signoff/pending).
   * - Headroom
     - The headroom bench stopped with --schematic, because it probed extracted net names.
     - minor
     - The probed nets are nets of eupra_core itself, brought out of the OTA and CMFB, whose
       names the extraction keeps.
     - headroom bench on the schematic and on the extracted core.
   * - Loop sign
     - The loop bench printed 0 degrees for any negative dc loop gain instead of judging the
       loop's sign.
     - minor
     - The bench prints the sign of each loop at dc as a figure of its own, and the margin of a
       loop that feeds back positively stays 0.
     - rows dm_feedback_sign and cm_feedback_sign; tests/test_loop.py with an inverted
       common-mode loop.
   * - Label
     - The pending row source_label blamed signoff for labelling channel figures 'schematic'.
     - minor
     - The label is right, because every channel bench holds schematic cells and signoff's note
       names them. The row is gone; the README's source column names the extracted core with
       the schematic blocks.
     - README results table.
   * - Mirror fault
     - The OTA bias-mirror fault removed three quarters of the mirror, so its p1db catch rode
       partly on the CMFB losing control (common mode 0.861 V).
     - minor
     - The fault now types one finger's width for both output-stage sources. The CMFB keeps
       control (common mode 0.466 V at tt) and the TIA's swing sets the catch.
     - planted fault ota_bias_mirror_finger_width, caught by row p1db on the linearity bench.

Review of the channel with margins over mismatch
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - The V-I pair mirrored one 5 um replica finger with its cascode gates at vdd, so DIBL
       moved its ratio from 50.4 to 62.6 (48 drawn) between 1.62 and 1.98 V at tt, and the
       single finger set most of an 8.4 % current sigma at ss_hot.
     - serious
     - A replica stack of six pair fingers under a diode-connected replica cascode sets the
       cascode gates, so the pair sits at its replica's vds at a ratio of 8. Its feed is an
       L = 1 um pmos mirror (design failures, V-I replica stack).
     - row vi_ratio at tt, 1.62 and 1.98 V (vibias bench); row headroom_vi_feed at ss_cold;
       row conversion_gain_mismatch over 10 samples at ss_hot on the gain_one bench.
   * - H3, one channel
     - The gain deck's three copies draw their own mismatch, so a sampled gain would subtract
       another part's offset and combine two parts' phases.
     - serious
     - The sampled gain runs one copy, with the RF source altered between three transients of
       one ngspice session (0 degrees, 90 degrees, off).
     - row conversion_gain_mismatch; the one-copy and three-copy decks compared once at tt
       (datasheet, zero-IF gain of one part).
   * - G2
     - offset_lo_running ran at tt alone, while the switching noise gain, which multiplies the
       OTA's offset left by the held-mixer trim, is about 4.65 at ss_cold and ss_hot_rc.
     - moderate
     - The OTA input pair at 1440 by 1 um a device (720 by 0.5 um before), with the Miller zero
       resistor shortened and C_c enlarged to keep the phase margins, and the tail cascode's
       bias diode narrowed to share the ss_cold headroom (design failures).
     - row offset_lo_running over 10 samples at tt, ss_cold and ss_hot_rc.
   * - G3
     - switch_ron held code 10000, while the DAC lifts the channel most at 11111 (25.12 ohm at
       ss_hot_rc).
     - minor
     - The ron bench holds code 11111. The supply-independent vcm of G4 lowers the channel at
       ss_hot_rc and restores the margin, so the switches and lobuf are unchanged.
     - row switch_ron at the five corners; the LO edges at ss_cold from a scratch edge deck on
       the extracted channel (design failures, switch on-resistance at full trim code).
   * - G4
     - vcm was two thirteenths of vdd plus a share of ibias, so the output common mode read
       0.504 V at tt and 1.98 V.
     - moderate
     - vcm is half the gate voltage of an nfet diode run from ibias at its zero-temperature-
       coefficient current, through a resistor ratio (design failures, output common mode at the
       top of the supply).
     - row output_cm_supply at tt, 1.62 and 1.98 V; output_cm_mismatch at five corners; make
       crossings (doc/crossings.rst).
   * - G5
     - lobuf's phases cross at 0.28 V at ss_cold, so all four switches are off for about 40 % of
       each period.
     - recorded
     - None. The gain rows run with the LO switching, so the cost is in their figures.
     - rows conversion_gain and conversion_gain_mismatch.
   * - Sources
     - The OTA's output-stage sources (L = 0.5) mirror an L = 1 reference, so their ratio of 7.5
       runs at 10.1 to 11.8.
     - minor
     - None yet. The output swing that the ratio sets is held by p1db, and the power by
       supply_power.
     - rows p1db and supply_power.
   * - Cascode bias
     - The tail cascode's bias comes from an L = 2 diode against L = 0.35 cascodes.
     - minor
     - None. The bias is set for the cascode's headroom at ss_cold, which the headroom rows hold
       over mismatch.
     - rows headroom_tail_mismatch and headroom_tail_cascode_mismatch at ss_cold.
   * - model_tcr
     - model_tcr compares the TCR relation with an .ac of the same ideal load, so it finds an
       algebra slip only.
     - minor
     - None. The relation's use in the gain is held by model_agreement.
     - rows model_tcr and model_agreement.
   * - Noise at 100 kHz, power with the LO running
     - The IF-side noise at 100 kHz is 1.55 times that at 1 MHz (about 0.4 dB more noise
       figure), and the power at ff_cold with the LO running is 23.5 mW, where no row looks.
     - minor
     - Not done yet. Both belong in the datasheet's integration data, which are listed in
       signoff/pending.
     - signoff/pending (macro).

Review of the core's drawing and the plan's new parts
-----------------------------------------------------

The layout cases L1 to L5 were found on the first drawing of eupra_core, and F5 in the review of
the plan's new parts (F3 is in that review's table). The figures below were printed by
layout/core.py and read from Magic's extraction of the second drawing at commit ebec5d4.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - A 37 um met3 bus down the axis put the halves of every cross-quad 65 to 76 um apart in a
       226 by 581 um cell (0.131 mm2), R_f side by side and DAC bits 2 to 0 18 to 42 um off the
       reference's centroid.
     - serious
     - No bus on the axis: the input pair on the axis as ABBA, BAAB, ABBA rows of 60 um fingers,
       the loads and the CMFB pair in cross-quads beside it, R_f split in four (two a side, ABBA
       with end dummies), DAC bits 2 and 0 split in two units each, the buses at the edges of
       the centre, and nets met only in the centre joined on met1 through the gaps between
       islands. The input shunts lie over the centre with their vss plate down.
     - make layout prints the table of matched sets: halves 18.0, 8.4 and 6.4 um apart (input
       pair, loads, CMFB pair), centroid offsets 0, DAC bits within 3.5 um of the reference's
       centroid; 249.4 by 301.6 um, 0.0752 mm2; signoff drc, lvs and pex of eupra_core.
   * - L2
     - Each supply was one 1.2 um met3 strip, about 17 mV of drop at 2 mA by geometry.
     - moderate
     - vdd and vss spines of 2.4 um in both buses under met4, met5 straps of 3.2 um every
       20 um across the cell with vdd and vss pins at both ends, power tracks of 1.2 um.
     - signoff drc and lvs of eupra_core; the drop is not simulated, because the extraction
       carries capacitance only.
   * - L3
     - The track order lop, lon, bbn, bbp coupled lon to bbn with 5.58 fF against 2.26 to 2.40 fF
       for the other three pairs.
     - moderate
     - The switches' gates leave upward to a channel of their own and their sources and drains
       downward to the baseband channel, so no lo track runs beside a baseband track. Each lo
       line has a pin on either side of the switches and runs the same length either side of
       the axis.
     - make layout prints the four lo-to-baseband capacitances: 1.800, 1.776, 1.791 and
       1.767 fF, within 1.4 % for each lo line; gain bench offset_lo_mv (0.094 mV at tt).
   * - L4
     - Dummies were separate diffusions 1.6 um from their segment, 324 fF on the tail node.
     - minor
     - The input pair's dummies are end fingers of its rows' own diffusion, tied to the tail.
       The loads and the CMFB pair are single fingers a part with no dummies, because their parts
       share no column, and the DAC keeps its units as separate diffusions.
     - signoff lvs (shorted dummies dropped); layout/merge_fingers.py drops 12 shorted dummies.
   * - L5
     - 17 pins on a 0.8 um pitch at one edge, bbp 0.8 um from mix_p and sp, no guard ring.
     - moderate
     - sp, sn, mix_p and mix_n on the bottom edge beside the switches and lop and lon on either
       side of them, 1 to 2 um wide, each flanked by vss pins; the IF, strap, bias, vcm, trim and baseband pins on the top
       edge; the switches in their own grounded tap ring, their ground on the baseband channel's
       vss track.
     - signoff drc and lvs of eupra_core; tests/faults/layout_missing_via.patch is caught by
       lvs.
   * - F5
     - lobuf drawn apart leaves the LO path half modelled.
     - serious
     - lobuf was drawn inside the core beside the switches and run on the extracted core. It
       missed its edges (65 ps at tt with its present sizes, no full swing at ss_cold) and, with
       its input and middle stages doubled, reached 56 and 62 ps at tt and 71 ps at ss_cold at
       21.3 mW of supply power, against 20 (design failures, LO buffer inside the core). Three
       resizes against the drawn wiring held 57 ps only at 12 to 13.3 mW of lobuf, because the
       output stage alone needs about 9 mW (design failures, LO buffer power against the drawn
       wiring). The core keeps lop and lon as pins.
     - listed in signoff/pending as lobuf_drawn, with these figures.
