Design review
=============

This table carries every finding of the plan's review (R1 to R17) and three cases of a second review (C1 to C3). Each row gives the failing case, its severity, the fix the project takes and the test or run that covers it.

The first two steps of the primitive library exist: devices with their guard rings, then matched pairs and mirrors. Their covering items are the guard-ring check (tests/test_check_rings.py, run by ``make check-rings``), the centroid check (tests/test_check_centroid.py, run by ``make check-centroid``), the devices, pairs and mirrors decks run by ``signoff run signoff/primitives.toml``, which hold each extracted cell against the kit device or its own drawn ratio, the two planted faults of that run, and the CI time budget in doc/ci_budget.md, measured on two cores. Nothing of the channel exists yet. A finding covered by a later part names that part by its key in signoff/pending, and stays open until the part lands.

The figures in the R rows are those of the plan's review, from its hand calculations and its check of the linear chain (the architecture, section "Starting sizes and budgets"). They were not run again here.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The gain budget took the CR-RC2 peak factor as 4/e², twice the 0.27 of three equal constants, so the tt gain was near 87 uV/e-, under the gain row.
     - high
     - The sizing script computes the factor from the three time constants. Cf is 3 fF, N is 10 to 15 and the tt target is 150 uV/e- or more.
     - Sizing-script test of the factor (unbuilt:tool:sizing_script). pulse.gain_uv_per_e at all corners (unbuilt:bench:pulse).
   * - R2
     - With the reference's currents the amplifier poles were too slow. A CR constant that met the gain at ss peaked at 249 ns.
     - high
     - Cf = Cfs = 3 fF, N = 15, a 200 ns CR constant and plain common-source stages at 350 nA and 180 nA.
     - Sizing script beside the pulse deck at tt (unbuilt:tool:sizing_script). Pulse deck at ss, 85 C and high C (unbuilt:bench:pulse).
   * - R3
     - A nanoampere MRfs passes only its saturation current once OUT has moved a few Ut, so a 4000 e- pulse took 3.4 us to return within 2 %.
     - high
     - The MRfs saturation current is sized to remove the 4000 e- charge within 1.2 us at the worst corner. The sizing script reports the large-signal return.
     - pulse.return_pct at all corners and temperatures (unbuilt:bench:pulse). Sizing-script test of the slew time (unbuilt:tool:sizing_script).
   * - R4
     - At 1000 e- the linear lcapy chain gave a third of the gain of a saturating MRfs, so the lcapy and Verilog-A comparisons would fail a correct circuit.
     - high
     - The lcapy comparison is made at 100 e-, where the chain is linear. The Verilog-A model saturates its feedback current and is held at 100 e- and 1000 e-.
     - lcapy comparison test (unbuilt:tool:lcapy_model). Verilog-A comparison test (unbuilt:view:verilog_a_model).
   * - R5
     - Comparing OUT with its own later value passes a slow decay and a channel stuck at a rail, which is what precharge_open gives.
     - high
     - power.settle_us is measured against an .op with EN high. A channel still more than 5 mV off at the end of the run prints a failing figure.
     - power.settle_us at all corners (unbuilt:bench:power). The precharge_open fault (unbuilt:fault:precharge_open).
   * - R6
     - A 5 nA copy moves a 50 fF filter node by 0.86 V in 8.6 us. The one-shot ends first and the rest settles in milliseconds.
     - high
     - Each released node is driven from a replica at about 100 times its current. The one-shot lasts twice the largest C dV/I at ss, high C and -20 C.
     - power.settle_us at ss and -20 C (unbuilt:bench:power). The same case in the crossing study (unbuilt:study:corner_crossings).
   * - R7
     - With its bias copy unchanged, a 4 times wider MRfs returns faster, so baseline_return cannot catch resistor_width_x4.
     - high
     - The entry stays as a listed miss with this reason. resistor_width_x4_gain plants the same patch against the gain row once a simulation shows that it fails there.
     - Faults check of ``signoff run signoff/channel.toml`` with both entries (unbuilt:fault:resistor_width_x4, unbuilt:fault:resistor_width_x4_gain).
   * - R8
     - The first branch table left out the ITH input and the PMOS load bias. A plain DOUT inverter alone draws 1.56 uA at 1 MHz, which a no-charge row cannot see.
     - high
     - A full branch table, a current-starved DOUT driver, and the train_current row on the 1 MHz train.
     - power.active_ua (unbuilt:bench:power). train.supply_ua (unbuilt:bench:train).
   * - R9
     - NMOS followers on an OUT baseline of one NMOS gate-source voltage have no headroom. ITH in the signal follower makes the threshold negative, so DOUT stays high.
     - medium
     - PMOS followers with the ITH copy in the reference follower Md1, and a comparator input range that covers OUT plus 0.9 V.
     - Schematic test that DOUT is low at zero charge and high at 1000 e- at all corners (unbuilt:channel:discriminator_schematic).
   * - R10
     - The preamplifier input is a single device, so the channel entry of pair_off_centroid could not be planted and its row would block release.
     - medium
     - The comparator's differential input pair is drawn common-centroid and carries the fault.
     - pair_off_centroid entry in channel.toml with the channel layout (unbuilt:channel:layout, channel:faults:pair_off_centroid). The library's own pair_off_centroid entry in primitives.toml runs the centroid check on the swept common-centroid pairs and is caught there now. The channel's pair must be named to the check (P1).
   * - R11
     - At the first landing the channel fault rows and the centroid fault row cover no failing item, and signoff fails such a row.
     - high, fixed in the plan's wording
     - The project's pending list holds only the locked rows over an item failing now and the rows of unbuilt parts. A dropped row may return when its item fails again.
     - Lock check of ``signoff run signoff/primitives.toml``, in CI now. The channel configuration gets the same check once it exists (unbuilt:channel:preamp_shaper_schematic).
   * - R12
     - Pulling the mirror gates to VSS leaves the IBIAS diode in place, so in power-down the pins sink IBIAS and ITH against the 5 nA row.
     - medium
     - A series switch opens the diode in power-down, so the pins rise towards VDD and draw nothing.
     - power.off_na at all corners (unbuilt:bench:power).
   * - R13
     - About 130 ngspice processes spend 13 to 37 CPU minutes reading the kit's models alone, against 60 minutes on two cores.
     - medium
     - Five decks that share runs, one transient per mismatch sample, a capped sweep and a measured budget.
     - doc/ci_budget.md, measured with CI held to two cores, and the CI wall time of each landing. In place now.
   * - R14
     - The whole channel layout with all binding figures after extraction, and three next-release blocks in one step, do not fit a three-hour step.
     - medium
     - The channel layout is split over two steps, and each next-release block is a step of its own.
     - The architecture, section "Order of work". No test applies.
   * - R15
     - The continuous reset holds each amplifier output at one gate-source voltage, below the source of a cascode, so a cascode sits in triode and the stage has no gain.
     - high
     - Plain common-source stages. If more loop gain is needed, the feedback is taken from a source follower.
     - Pulse deck on the schematic (unbuilt:bench:pulse). Schematic test that the amplifier devices are in saturation at all corners (unbuilt:channel:preamp_shaper_schematic).
   * - R16
     - No single transistor resistor returns a 4000 e- pulse in time. In weak inversion it slews for about 27 CR constants, and in strong inversion 67 MOhm needs about 1 mm of gate.
     - high
     - Limiting devices with a knee 0.1 to 0.2 V above the baseline remove most of a large pulse and MRfs returns the rest. The knee and CR constant are traded against the 1000 e- gain.
     - pulse.return_pct and pulse.gain_uv_per_e at all corners (unbuilt:bench:pulse). Sizing-script test of the knee (unbuilt:tool:sizing_script).
   * - R17
     - At 1 MHz the mean signal current of 160 pA is 1600 times the leakage that biases Mf. If Mf must rise about 0.29 V to carry it, the input device leaves saturation.
     - medium
     - Mf's operating current and the preamplifier's output range are sized for the mean signal current of the 1 MHz train.
     - train.missed and train.supply_ua at all corners (unbuilt:bench:train).

Second review
-------------

These cases were decided by short ngspice runs on the kit's models at tt, 27 C and 3.3 V, with pfet_g5v0d10v5 followers of w = 1 um and l = 4 um and their n-wells at VDD. The decks and their notes are in study/review2, and each runs there with ``ngspice -b`` after the kit's spinit is copied to .spiceinit. The gain used is the plan's 170 uV/e-.

.. list-table::
   :header-rows: 1
   :widths: 5 20 7 22 26 20

   * - Row
     - Failing case
     - Severity
     - Fix
     - Result
     - Covered by
   * - C1
     - After the one-shot the reference holds a replica's voltage. The replica, shaper and follower devices differ by 15 to 20 mV against a threshold of about 25 mV, so the threshold can be near zero until the baseline filter settles.
     - medium
     - The reference node is precharged through Md1 itself with the filter resistor bypassed, so no replica enters the threshold, and ITH is raised as in C3 (unbuilt:channel:discriminator_schematic).
     - Holds in part. The threshold is 33.8 mV. One follower's gate-source voltage has a sigma of 5.6 mV, three such devices 9.7 mV and the follower pair 7.2 mV, over 40 samples with seed 5 (``ngspice -b c1_threshold_mismatch.sp``).
     - Offset deck with its staircase begun right after the one-shot (unbuilt:bench:offset). power.settle_us (unbuilt:bench:power).
   * - C2
     - Md1 at 40 nA on 10 fF slews at 4 V/us, faster than a 1000 e- pulse, so it follows the pulse instead of clipping it. At 1 MHz the baseline filter rises by about 70 mV.
     - high
     - Md1 must slew slower than the pulse so that it clips, as in the reference design (Monolithic Active Pixel Matrix with Binary Counters in an SOI Process, section "Pixel Design"), for example with the filter capacitance at its source (unbuilt:channel:discriminator_schematic).
     - Holds. The output peak is 95 % (triangle) and 98 % (CR-RC2 shape) of its 137.7 mV static response. Over a 1 us period its mean sits 54.9 mV (triangle) and 32.8 mV (CR-RC2 shape) above its baseline (``ngspice -b c2_baseline_train.sp``).
     - train.missed at all corners, with the reference rise printed beside it (unbuilt:bench:train).
   * - C3
     - ITH = 20 nA gives a threshold of n Ut ln 2, about 25 mV or 150 e-, far below a threshold of 570 e- (97 mV).
     - medium
     - ITH is set from the followers' simulated transfer in the sizing script, and the branch table carries the extra current (unbuilt:tool:sizing_script, unbuilt:channel:discriminator_schematic).
     - Holds, at 245 e- rather than 150 e-. At ITH = 20 nA OUT must rise 41.6 mV to trip. ITH = 66 nA gives 97 mV, for 92 nA more supply current (``ngspice -b c3_threshold_current.sp``).
     - Offset deck around the nominal threshold (unbuilt:bench:offset). DOUT schematic test (unbuilt:channel:discriminator_schematic).

Device library
--------------

Rows D1 to D3 and D8 came from building device cells outside the sweep and judging them with ``signoff run signoff/primitives.toml``. Their figures are device_current at ff unless a row says otherwise, and the scan is the one in study/contact_strips. Rows D4 to D7 came from a review of the changed plan (finger-form netlists and a cut column beside each short gate) against the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A column between two fingers carries both currents through one cut column. Narrow multi-finger nfets at l = 0.5 um missed the 2 % limit (2.22 % with twelve fingers of 0.42 um, 2.19 % with five), and 32 of the 107 cells of the scan missed it, all at l = 0.5 um or 0.6 um and up to 3.93 %.
     - high
     - Every source and drain column of a device with two or more fingers and l under 1 um holds a cut column beside each gate, 0.18 um apart so that Magic keeps them separate.
     - device_current in ``signoff run signoff/primitives.toml`` on the three cells that missed and three more at the rule's edges (1.36 % at worst). ``test_cut_columns_beside_each_gate`` in tests/test_devices.py, at l = 0.995 um and 1 um and with one finger.
   * - D2
     - Rounding every cut count down to an odd number left one cut in fingers of 0.63 um to 0.965 um. A single 0.965 um nfet finger gave 2.28 %.
     - medium
     - Two cuts are kept, and counts of four or more are still rounded down to an odd number.
     - ``test_cuts_per_column`` in tests/test_devices.py, at 0.62, 0.63, 0.965, 0.97, 1.305 and 1.31 um. The scan in study/contact_strips (1.43 % for that finger now).
   * - D3
     - A cell netlist written as one instance with nf fails in ngspice where w / nf rounds below the smallest model bin (w = 2.1 um, nf = 5), and at ss and ff it differs from its own extraction by up to 9.6 % (study/nf_form).
     - medium
     - Cell netlists are written in finger form, w per finger with nf = 1 and m fingers, as the devices deck writes its kit reference. mult is written equal to m (D4).
     - ``test_schematics_match_their_reference_and_a_doubled_device_is_seen`` in tests/test_devices_deck.py, which runs the devices deck on every swept schematic with ``signoff sim``. ``test_netlist_is_written_as_fingers`` in tests/test_devices.py.
   * - D4
     - A finger-form instance with m but no mult gives its m copies the mismatch of one finger. Eight fingers of 0.42 um by 0.5 um showed a current sigma of 11.5 % against 4.04 % for eight separate fingers (tt_mm, 100 samples).
     - medium
     - mult is written equal to m in the cell netlists and the devices deck, which gives 4.14 %. The channel netlist must do the same (unbuilt:channel:preamp_shaper_schematic).
     - ``ngspice -b finger_mismatch.sp`` in study/finger_mismatch. ``test_netlist_is_written_as_fingers`` in tests/test_devices.py.
   * - D5
     - The rule of D1 is decided per device. A pair or mirror whose devices alternate along one diffusion (one finger per half, for example) has columns between two conducting gates of different devices, and a rule per device would leave them with one cut column.
     - medium
     - The pair and mirror generators take one cut rule for each row, from its gate length and its count of conducting fingers, so every column between two conducting gates of a row with l under 1 um holds a cut column beside each gate, whichever devices the gates belong to.
     - ``test_one_cut_rule_for_the_whole_row`` in tests/test_pairs.py, on a row of one finger of each device at l = 0.5, 0.995 and 1 um. pairs.imbalance_pct and mirrors.ratio_error_pct in ``signoff run signoff/primitives.toml`` (P3).
   * - D6
     - LVS merges parallel fingers by their total width, so a layout that splits a device into other fingers than its netlist (one 2.1 um finger for w = 0.42 um, m = 5) passes LVS although it simulates differently.
     - low
     - In the library, the devices deck holds every swept cell against its finger-form reference, and a wrong split moves the current far out of the 2 % limit. In a short ngspice run at Vgs = 1.0 V and Vds = 1.65 V, one 2.1 um finger of l = 0.5 um carried 26.6 % less than five 0.42 um fingers at tt (23.4 % at ss, 30.0 % at ff). The channel layout script must take its finger count and width from the netlist.
     - device_current in ``signoff run signoff/primitives.toml``. The channel layout step (unbuilt:channel:preamp_shaper_layout).
   * - D7
     - The cell netlists give no junction area or perimeter, so a schematic simulation has no drain and source capacitance. The wider columns of D1 add about 0.35 um2 of diffusion per um of finger width to each column.
     - low
     - Left open. The channel figures are judged after extraction, where Magic gives ad, as, pd and ps from the drawing.
     - peaking_time, gain and enc after extraction (unbuilt:bench:pulse, unbuilt:bench:noise).
   * - D8
     - The met1 strap of a column carries two fingers to its bus over the whole finger width. The twelve-finger nfet of w = 20 um and l = 0.5 um misses the limit with 2.58 % at ff even with the wider strap (3.83 % before).
     - low
     - The strap over two cut columns is 0.52 um wide, which brings 10 um fingers to 1.64 %. Wider fingers are left as a listed miss. Such a device is drawn with more and narrower fingers.
     - The scan in study/contact_strips, outside CI, which holds the 20 um cell as its one miss. ``test_strap_covers_its_cut_columns`` in tests/test_devices.py.

Pairs and mirrors
-----------------

Rows P1 to P6 came from building the pair and mirror generators and the centroid check, from tries of the check on drawn cells with single gates moved, and from reading the check's grouping rule against the channel's comparator. Rows P7 to P13 came from a review of the landed step at commit cc3845f against the specification and the plan, in which every case was reproduced on drawn or synthetic cells and two sign-off runs judged 22 cells outside the sweep. Their failing figures are from that review's runs, and the figures after the fix from the scan in study/mirror_ratio at commit 5bb20f6. The figures of P3 are those of ``.ci/run`` on a clean clone at commit fb0e212, held to two cores, and those of P6 come from study/pair_capacitance.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The centroid check knows a matched group only as two or more devices of one polarity and one finger size that share a source or drain net. A tail or cascode device of the pair's own finger size joins the pair's group, and a correct pair then fails as off centroid.
     - medium
     - A device of another finger size is kept out of a pair. Three devices of one size on a net are reported as ambiguous, so the check fails loudly instead of judging the wrong group, and ``--match DA,DB`` names the pair. The channel's run of the check must name its comparator pair.
     - ``test_tail_of_another_size_is_not_matched`` and ``test_tail_of_the_same_size_is_ambiguous`` in tests/test_check_centroid.py. The unnamed case with a tail of the pair's size, ``test_tail_of_the_same_size_is_not_matched``, is a listed miss (expected to fail). channel:faults:pair_off_centroid.
   * - P2
     - The 5 nm limit holds each device's centroid, so one finger moved by less than the limit times the fingers of its device passes. In the four-finger common-centroid nfet pair, one gate moved by 20 nm moves its device's centroid by exactly 5 nm and passes.
     - low
     - None. The limit is the specification's and is kept. The planted fault moves a whole finger pitch, which shifts the common-centroid pairs of the sweep by 161.2 nm to 645 nm in the fault run of ``signoff run signoff/primitives.toml`` at commits a1ca928, d2308b7 and fb0e212.
     - ``test_limit_is_one_grid_step`` in tests/test_check_centroid.py (a gate moved by 10 nm passes with 5 nm, by 20 nm fails with 10 nm). The pair_off_centroid fault of ``signoff run signoff/primitives.toml``.
   * - P3
     - The pairs and mirrors decks compare the extracted halves at DC, so they see only the systematic error of the drawing, mostly the resistance of the source paths. Random mismatch is in neither row. The worst figures are 0.013 % (rin_nfet_pair_id_w2_l0p5_f2 at ff) against 0.5 % and 0.65 % (rin_nfet_mirror_w2_l0p5_r32 at ff, the sweep's largest mirror, P12) against 1 %.
     - low
     - None in the library. The channel's offset deck runs mismatch samples on the threshold (unbuilt:bench:offset).
     - pair_balance and mirror_ratio in ``signoff run signoff/primitives.toml``. tests/test_decks.py, where a half of three fingers against four reads 28.57 % and an output of seven fingers where the ratio asks for eight reads 12.5 %.
   * - P4
     - A mirror whose finger counts have no row that reads the same from both ends cannot have coinciding centroids in one row. A two-finger reference with two outputs of ratio 1 is such a set.
     - low
     - The generator refuses it with a message naming the finger counts. A four-finger reference draws the same ratios.
     - ``test_mirror_with_no_symmetric_row_is_refused`` in tests/test_pairs.py.
   * - P5
     - A pattern that gives one device more fingers with its drain on the left than on the right leaves any difference between the two sides of a finger uncancelled, even with coinciding centroids.
     - low
     - Every pattern of the generator gives each device as many fingers of each orientation.
     - ``test_pairs_flow_both_ways`` and ``test_mirrors_flow_both_ways`` in tests/test_pairs.py.
   * - P6
     - A single ABBA row ends in drain columns of A on both sides, and the end dummies are tied to them, so DA holds the two outer columns and one drain column more than DB. In rin_nfet_pair_id_w2_l0p5_f2 that is four drain columns of 1.28 um2 against one, and Magic gives DA 3.00 fF of wiring capacitance against 1.24 fF for DB. The DC row cannot see it. The common-centroid pairs had equal drain columns, but their wiring differed by up to 1.76 fF (9.01 fF against 7.25 fF for the eight-finger pfet pair) with both bus sets in one order.
     - low
     - The second row of a common-centroid pair takes its buses with A and B exchanged. Its drains now differ by 0.43 fF at most, and by nothing with four or eight fingers per device. The interdigitated pair keeps the ABBA order that the plan names, and its drain imbalance is stated in doc/primitives.md. The comparator's input pair is drawn common-centroid.
     - ``test_drain_columns`` in tests/test_pairs.py for every pattern from two to eight fingers per device. The extraction figures of study/pair_capacitance, outside CI.
   * - P7
     - Group members were keyed by their label, so a pair whose drains were each two unconnected pieces under one label (a second row left open) passed, with only the first row's halves compared.
     - medium
     - Members are keyed by net. A label on two unconnected source and drain nets, or on two unconnected gate nets, of the judged devices fails the cell.
     - ``test_one_label_on_two_nets_fails`` in tests/test_check_centroid.py.
   * - P8
     - Groups were formed by finger size, so a mirror output with one finger 10 nm longer was left out of its mirror without a word, and the mirror passed.
     - medium
     - Devices with one gate net that share a source or drain net form a mirror whatever their size, and an output of another finger size than the reference fails. Two devices of different sizes never form a pair, so such a pair fails with no matched pair.
     - ``test_mirror_output_of_another_size_fails`` and ``test_pair_halves_of_another_size_are_not_matched`` in tests/test_check_centroid.py.
   * - P9
     - End dummies with their gate and outer side on VSS, a usual way to tie them, became devices that share VSS and the drains, and a correct common-centroid pair failed three times.
     - medium
     - A finger whose gate carries a ground label (nfet) or a supply label (pfet) is an off dummy and left out.
     - ``test_end_dummies_are_left_out`` in tests/test_check_centroid.py, for VSS, VDD and dummies on their own drains.
   * - P10
     - Two separate mirrors with their sources on one VSS formed one group and failed at 20 um, and the check had no way to name a group.
     - medium
     - Mirrors are grouped by their gate net, so each mirror is judged alone. ``--match`` names a group by its devices' labels and replaces the inferred groups.
     - ``test_two_mirrors_on_one_source_net``, ``test_named_pair_off_centroid``, ``test_match_selects_one_device_per_name`` and ``test_cli_match`` in tests/test_check_centroid.py.
   * - P11
     - Connectivity stopped at met2, so a pair whose second row reaches its drain through via2 and met3, as routed cells will, was split into two devices.
     - medium
     - Connectivity and labels run up to met5.
     - ``test_pair_joined_on_met3_passes`` in tests/test_check_centroid.py.
   * - P12
     - The generator accepted mirrors that miss mirror_ratio. nfet mirrors at l = 0.5 um missed with 2.61 % (w = 2 um, ratio 32), 1.66 % (w = 5 um, ratio 16) and 3.27 % (w = 10 um, ratio 16) at ff, because the outer outputs reached the S label through more of the 0.29 um source bus than the reference at the middle (45.5 ohm against 33.3 ohm in the ratio-32 cell, from a resistive solve of its extracted netlist). A reference of eight fingers with ratio 16 at w = 10 um gave 29.87 %, because its units were placed at the row ends.
     - medium
     - The source bus is 1 um wide on met1 and on met2, and each device's units are spread evenly over each half row. The same cells now give 0.65 %, 0.44 %, 0.89 % and 1.09 %. Six nfet mirrors of the scan with 330 um or more of finger width in one row still miss, up to 3.95 %, and stay listed there. They carry over 6 mA at the deck's bias.
     - rin_nfet_mirror_w2_l0p5_r32 in the sweep, with mirror_ratio in ``signoff run signoff/primitives.toml``. ``test_mirror_units_are_spread`` in tests/test_pairs.py. The scan of 132 mirrors in study/mirror_ratio, outside CI, with its six listed misses.
   * - P13
     - A mirror with no symmetric row was refused with the advice to use an even reference, although the reference of two fingers already was one.
     - low
     - The message says that a reference of four fingers draws any set of ratios, which holds because every count is then a multiple of four.
     - ``test_mirror_with_no_symmetric_row_is_refused`` in tests/test_pairs.py, and rin_pfet_mirror_w1_l1_ref4_r1_3 in the sweep.
