Design review
=============

The plan was reviewed before any design work by readers who had only the specification, the locked limits and the plan. Each worked concrete cases by hand and reported only faults that a case could show. A second reading of the plan and the specification, with no simulation, added three cases (R2-1 to R2-3). A third reading took the first converter's netlists, waveforms and pending list and the plan of the drawn array, and added R3-1 to R3-7 and DA-1 to DA-6. A fourth took the specification as built, ran four slots near the ends of the range and overrange slots on the extracted array, and read the plan for the gain and the drawn leaves (R4-1 to R4-3, B-1 to B-5, B-m1 to B-m3; R4-3, B-2 to B-4 and B-m2 were run once the modes and the logic's clock gating were built). A fifth took the drawn leaves, ran a clean clone on another host, held-out four-slot sets and a second extraction, and read the plan for convergence and gain by late weights (R5-1 to R5-5, C-1, C-3, C-4, C-m1 to C-m3; C-2 and C-m4 belong to the assembled core and the reference buffer, which are not built yet). The plan was fixed where a case held, and the table keeps each case with its present result.

Results name their bench. The rows R4-3, B-2 to B-4 and B-m2 come from the clean-clone CI run of commit 08c548d, where the logic has its modes and clock gates. The rows R5-1 to C-m3, and the updated results of R4-1, R4-2, B-1 and B-m3, come from the clean-clone CI run of commit aeb6cc3, with every leaf drawn, the late_join leaf among them, and the boundary stdcells from the kit's SPICE netlists. Unless a seed or another netlist is named, the other rows R4-1 to B-m3 come from the CI run of ``signoff run`` on ``signoff/ortolan_slot.toml`` with nominal devices, in which every analog leaf is drawn and simulated from its extraction (the sampling gate from the project's own, see B-m1), with estimated wire loads on the nets between the leaves. The rows DR-1 to DA-6 keep the figures of the earlier CI run (1519 s), in which only the array was drawn, except where a row says otherwise; the datasheet holds every row of the present run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, present result
   * - DR-1
     - A +FS slot then a zero slot at slow_cold: 17 kohm of source and gate into 6.9 pF plus 25 ns of driver pull-up leave 2.3 mV on the blanking sample against 0.78 mV.
     - serious
     - The whole charge path is budgeted, (5 kohm + Ron) x Ctot plus the pull-up tau at most 109 ns at both slow corners. The pull-ups are sized apart from the pull-downs.
     - ``memory`` at every corner: 0.013 mV at slow_cold, 0.0023 mV at slow_hot. ``tracking_tau``: 78 ns at slow_cold, 66 ns at slow_hot (budget 109 ns).
   * - DR-2
     - A minimum-length gate that meets DR-1 needs about 30 um a device, so Cp is 0.71% of Ctot and the gain error at code 960 is 3.2 LSB.
     - serious
     - sample_tg uses L = 0.25 um, where the kit's lower long-channel threshold gives the most conductance per um at slow_cold (58 uS/um against 18 at 0.13 um). The PMOS well is tied to the input, and the NMOS sits in an isolated p-well switched to the input while tracking, which allows W = 3.2 um. The unit is 3.2 um square.
     - ``ron_sweep`` at slow_cold: Ron at most 3.5 kohm, flatness 28.5 ns. ``topplate_cap``: Cp/Ctot 0.54% to 0.67% with the drawn array, which gives 32 fF of the 49 to 51 fF, against the 0.33% budget (see R3-3). ``slots4`` at fast_hot: 3 LSB against 3.
   * - DR-3
     - At code 960 only the PMOS conducts on one side and only the NMOS on the other, so their channel charges add differentially, 2.8 LSB at 30 um.
     - serious
     - Dummies in opposite phase on the top-plate side, 0.3 of the main width and drawn in its top-plate diffusion, and an injection budget of 0.3 LSB.
     - ``injection`` at the four-slot inputs: 0.17 LSB at tt, 0.27 LSB at fast_hot.
   * - DR-4
     - Comparator noise sized to 0.45 mV at slow_hot reads 0.69 to 0.74 mV at fast_hot.
     - serious
     - fast_hot is the design corner of the noise. The decision time is checked at slow_cold with the same node capacitance.
     - ``comparator_noise`` at every corner: 0.19 to 0.37 mV, the largest at fast_hot. ``decision`` at slow_cold: 127 ns.
   * - DR-5
     - .noise of a StrongARM in evaluation has no DC point, so it finds the metastable point or a latched state.
     - serious
     - The integrating nodes are held at their mid-integration voltage from a transient at the same corner. The deck refuses a transient operating point and fails unless both input devices are in saturation with equal gm.
     - ``comparator_noise`` prints both regions and gm at every corner. ``tests/test_comparator_noise.py`` has the known-answer test on a resistor-fed held node, within 2%.
   * - DR-6
     - With the latch pair one sigma off, decision 9 at 0.6 V and decision 0 at 0.2 V see offsets about 2.9 mV apart, which acts as a weight error.
     - serious
     - model_dnl takes the comparator offsets at 0.6, 0.4, 0.3 and 0.2 V at the sample's seed. The drift budget is a sigma of 0.25 LSB (0.39 mV). The comparator's tail is a thick-oxide switch, whose current rises 1.6 times from 0.6 V to 0.2 V common mode (2.3 times before), the latch devices are larger, and the SR latch loads both comparator outputs equally whatever it holds.
     - ``offset_cm`` at ten seeds at tt: sigma of the drift 0.19 mV after three attempts (0.47 mV in the first cut), doc/failures/offset_drift_dr6.md. ``model_dnl`` takes the four offsets of each seed and reads a largest DNL of 0.47 LSB over its 16 seeds (0.9 LSB limit).
   * - DR-7
     - A tracking tau of 35 ns at the range ends and 110 ns at mid-scale lags a 10 kHz sine by up to 3.4 mV more at the zero crossings, near 54.6 dB.
     - serious
     - A flatness budget of 30 ns over the input range, and the model takes Ron against input at each corner.
     - ``ron_sweep``: flatness 28.5 ns at slow_cold. ``model`` at slow_cold reads 59.39 dB, and 59.95 dB with Ron held at its mean, so the term costs 0.56 dB there (third harmonic -69.1 dBc). At the other corners it costs under 0.1 dB.
   * - DR-8
     - Code loaded from the decision register at the c0 edge that registers decision 0 gives a stale bit 0, and codes ending in 00 hide it.
     - minor
     - Bit 0 is taken from cmp at c0, and the four-slot codes are 961, 67, 602 and 381.
     - ``slots4`` at every corner reads all four codes within 2 LSB. ``tb/sar_ctrl_tb.sv`` has blanking and kept samples one LSB apart and passes. ``rtl_bench`` around the model checks every kept code against its own ten decisions, and 11 of its kept codes differ from their blanking code: 0 failures of 5625 checks.
   * - DR-9
     - One frame after reset ends before antenna 3 is judged, and its power includes the array's power-up charge.
     - minor
     - slots4 runs from reset to one cycle after the fourth valid and averages power over conversions 2 to 8.
     - ``slots4`` counts exactly four kept codes with sequence_errors 0 at every corner.
   * - DR-10
     - A signed worst memory prints -0.45 mV, which signoff refuses as a max met only by being negative.
     - minor
     - memory_mv is the larger magnitude of the two signs.
     - ``tests/test_memory.py`` checks unequal values in both orders and a negative value.
   * - DR-11
     - CI holds its time only while a full-converter run stays under 5 minutes, and an offset search by full conversions adds an hour of cores.
     - minor
     - The offset search runs on the first comparison only. Full-converter runs are capped near 5 minutes of one core.
     - CI prints the time of every bench run and its own wall time. In the CI run slots4 took at most 180 s a corner, the model bench, which makes its own transistor four-slot run, at most 263 s, and the offset search 701 s of one core for its 30 samples. CI took 1519 s of wall time on 8 cores.
   * - R2-1
     - At slow_cold a first comparison with +4.5 LSB after a 0 decision may not resolve by the c3 edge, and the wrong side is switched. The four-slot inputs put 141 mV or more on the first comparison, so no row sees it.
     - serious
     - The row decision_time of the project's configuration: comparator and SR latch at 0.6 V common mode, 0.4 mV beyond the offset after the opposite decision, cmp correct within 150 ns, at every corner.
     - ``decision``: 16 to 127 ns with no error, the slowest at slow_cold.
   * - R2-2
     - A sine at exactly 10 kHz repeats every five samples of an antenna, so the model's SNDR sees about 2/5 of the static error and reads 55.4 dB for a true 53.0 dB.
     - serious
     - The model's tone is coherent with a cycle count coprime with the record, 1639 cycles in 4096 samples per antenna (10.004 kHz).
     - ``model`` records 4096 samples an antenna at 1639 cycles. The worst antenna reads 58.34 dB (fast_hot) to 59.39 dB (slow_cold). ``tests/test_spectrum.py`` reads an ideal 10-bit quantizer of the same record within 0.3 dB of 60.96 dB and refuses a record that is not coherent.
   * - R2-3
     - The model leaves out the signal-dependent charge injection of the sampling gate, so a cubic error of 1.5 LSB at the range ends turns a model reading of 54.5 dB into 53.7 dB.
     - serious
     - The model's characterization sweeps the differential held error of sample_tg with its real top-plate load against input at each corner and adds it to the sampled value.
     - The characterization sweeps the held error of each gate at 21 inputs from 0.1 V to 1.1 V with sar_core as its load, at each corner and seed. Its largest magnitude is 0.32 mV (slow_cold) to 0.67 mV (fast_hot), and ``model`` with the term switched off moves by 0.04 dB at most.
   * - R3-1
     - slots4 at ff, 1.08 V, 85 C (bcs) and at ff, 1.32 V, -40 C (wcs) aborts before its first step with analog/event-driven alternations at the cmp_n bridge, and at ss, 1.08 V, 85 C with bcs passives it stays in its operating-point passes. Until the logic's first event d_cosim drives track and cmp_clk low, so the top plates float, the comparator evaluates equal inputs and the SR latch rests on the bridge threshold.
     - serious
     - rst_n forces the start state in the boundary stdcells, which are transistors and act in the operating point: track and cmp_clk leave the logic through sg13g2_nand2b_2 (Y = A_N or not rst_n), and cmp enters it through an sg13g2_nand2_1 with rst_n, which holds cmp_n high during reset.
     - ``slots4`` at tt and at the three crossings converges with no fallback note and reads its four codes within 2 LSB on the schematic array. The row ``four_slots_low_supply`` runs slots4 at fast_hot with vdd = 1.08 V in CI: 3 LSB (964, 64, 603, 380) on the extracted array in the CI run.
   * - R3-2
     - With ``chgtol=1e-16``, the tolerance that the offset search needs, slots4 at tt never left its operating-point passes, so the four-slot codes rested on the default tolerance.
     - serious
     - R3-1 first. ``make slots4_tolerance`` runs slots4 with both tolerances at a chosen corner.
     - Schematic array at tt: 963, 65, 602, 381 with both, in 153 s and 294 s. With the extracted array and the kept comparator, the tight tolerance reads the same codes as the default at tt, both slow corners and fast_hot at 1.08 V, but stops at fast_hot (1.32 V) with timestep too small at the comparator's tail node. CI therefore keeps the default tolerance, and slots4_step_control stays in signoff/pending with this result (doc/failures/slots4_step_control.md).
   * - R3-3
     - Inputs nearer the range ends read 2 LSB off at every corner on the schematic (Cp/Ctot 0.34% to 0.44%), and the drawn array adds to it.
     - serious
     - Attempts 2 and 3 on the sampling gate: the NMOS body in an isolated p-well, switched to the input while tracking and to avss while holding, 3.2 um devices, and 0.3-size dummies drawn in the top-plate diffusion. The gate's part fell from 22 to 26 fF to 10 to 13 fF.
     - ``topplate_cap`` now drives the top plates in antiphase and takes Ctot from the switchable capacitance, so Cpn counts twice: 0.54% to 0.67% on the extracted array, still over the 0.33% budget and listed. ``slots4`` on the extracted array: 3 LSB at tt and fast_hot and 2 LSB at the slow corners in the CI run, which meets the row with no margin left at tt and fast_hot.
   * - R3-4
     - The gate fault (sampling PMOS on track) makes the PMOS conduct in hold, and memory may read near zero.
     - serious
     - The fault is planted as ``tests/faults/gate_polarity.patch`` and aimed at slot_memory, which the run shows to fail.
     - Memory with the fault on the extracted array: 46 mV at slow_cold and 0.89 mV at slow_hot (0.00015 mV at tt, so tt alone would miss it). CI catches it: The CI run reports it caught by slot_memory at both slow corners.
   * - R3-5
     - ``make plots`` imports matplotlib, which nothing installs.
     - minor
     - ``make plots`` installs matplotlib from PyPI where it is missing.
     - Reading the Makefile. ``make plots`` was not run on a fresh machine.
   * - R3-6
     - The README has no port table.
     - minor
     - A port table, and every figure says schematic or extracted with its run.
     - Reading.
   * - R3-7
     - rst_n is given as asynchronous assert, synchronous release, but sar_ctrl has no synchronizer, so a release within a flip-flop's recovery time of a clk edge can leave the cycle counter and the ring out of step.
     - minor
     - A two-flop release synchronizer in sar_ctrl. rst_n still forces track and the comparator reset at once, and the synchronized reset holds them until the logic runs. The first conversion starts at the third rising edge after the release.
     - ``rtl_reset`` releases reset at 27 phases of the clock, down to 10 ps either side of a rising edge, on the RTL and on the routed netlist with typical delays: 0 unknown outputs, and every release starts a blanking conversion on antenna 0. ``make rtl_tb``: 3192 checks pass.
   * - DA-1
     - A fault written into the array's schematic reaches no simulation once the extracted array is put back.
     - serious
     - The model's circuit fault moves to a block that stays schematic and that the model characterizes: a comparator input device at a tenth of its width.
     - The [[fault]] comparator_sizing draws M1 at 0.22 um. Its offset reads -193 mV at 0.6 V and -282 mV at 0.2 V common mode at tt, and model_dnl reads a largest DNL of 57 LSB with 138 missing codes on that characterization, against 0.47 LSB for the design.
   * - DA-2
     - Coupling between top_p and top_n counts twice in the gain.
     - serious
     - A dummy column stands on the centre line, each side's top-plate straps stay over their own units, and the budget is Cp,gnd + 2 Cpn at 11 fF a side.
     - ``dac_weights`` on the extracted array: Cpn 0 fF, Cp,gnd 32.7 fF a side with the terminating unit's place a dummy (31.7 fF before), cross-coupling 0.057 fF. The 11 fF budget is missed after two recorded layouts and listed (doc/failures/array_cp_over_budget.md).
   * - DA-3
     - Extraction time could break CI's 30 minutes.
     - serious
     - Timed on the first wired array, then planned.
     - ``signoff extract`` takes 1.2 to 1.3 s, LVS about 1 s, and the whole ``signoff run signoff/cdac.toml`` with its fault copy 8 to 13 s, so the two configurations run one after the other. The CI run took 446 s of wall time on 8 cores with both configurations and both faults.
   * - DA-4
     - LVS merges parallel units within 1%, so it misses a swap of equal groups.
     - minor
     - The layout fault exchanges whole bits 6 and 7 (64 against 128 units), and its patch says so.
     - ``signoff run signoff/cdac.toml``: the fault is caught by lvs.
   * - DA-5
     - 512 units and the terminating unit could read as 513 a side.
     - minor
     - 512 a side, the terminating unit among them. Since R4-1 the terminating unit has left the array and its place is a dummy, so a side holds 511 units.
     - LVS matches 1022 devices and 21 ports.
   * - DA-6
     - Magic's MIM.i keeps Via4 0.81 um from the MIM, which the 0.6 um Metal5 enclosure does not hold.
     - minor
     - Unit pitch 5.1 um across the Via4 channels.
     - KLayout DRC in signoff and Magic's full rules read flat: zero errors.
   * - R4-1
     - Four slots near both ends of the range read 3 LSB off at tt and both slow corners and 4 LSB off at fast_hot and at ff, 1.08 V, 85 C on the extracted array. The cause is the gain error of top-plate sampling, (C_samp - 512 Cu) / 512 Cu of 0.54 to 0.67%.
     - serious
     - ``topplate_cap`` prints C_samp by contributor, and the gain error is a row of its own (0.3%, 0.2% stretch). The terminating unit left the array (attempt 1, -0.195%), then the late weights designed the rest out (attempt 2, R5-2, doc/failures/gain_error_over_target.md).
     - ``topplate_cap`` with every leaf drawn and the late weights (R5-2): gain error 0.049 / 0.020 / 0.021 / 0.120% (tt / slow_hot / slow_cold / fast_hot). Before them: 0.49 / 0.43 / 0.42 / 0.56%. ``slots4_ends`` (codes 1011, 12, 541, 482): 0 / 0 / 0 / 0 LSB. ``slots4``: 0 / 1 / 1 / 0 LSB.
   * - R4-2
     - +0.85 V and -0.85 V slots, each followed by a slot half an LSB from zero, stop at ff, 1.32 V, -40 C with wcs passives at 38.0 us, timestep too small at the comparator's tail.
     - serious
     - Mended with R5-1: a keeper of tens of nA on the tail, the comparator clocked through a slow buffer, and its inputs on the late node, held at avdd while tracking.
     - ``overrange``, a row at every corner: 1023, 512, 0, 511 at all four. ``make perturbation``: overrange reaches its end with those codes at fast_hot and the three crossings, perturbed both ways (doc/crossings.md). comparator_tail_reset has left the pending list.
   * - B-1
     - Absorbing a unit of parasitic in the upper bits widens every code below a 64-code boundary by about 63/64 LSB.
     - serious
     - Superseded by R5-2: capacitance added to the upper bits absorbs no gain, so it was never used. The late weights widen transitions by about 1/8 LSB. The terminating unit's removal has no DNL cost, because that unit never switched.
     - ``dac_weights`` over 16 seeds on the array with 511 units a side: array_dnl 0.09 to 0.20 LSB at tt. ``model_dnl`` over 16 seeds with every leaf drawn and the late weights: largest DNL 0.49 LSB.
   * - B-5
     - A larger unit against the memory budget leaves no room, and the flatness is 28.5 of 30 ns at slow_cold.
     - serious
     - A larger unit is dropped as a gain candidate. The unit stays 3.2 um.
     - ``ron_sweep`` at slow_cold with the drawn gate: flatness 28.4 ns. ``tracking_tau``: 78.0 ns at slow_cold, 67.9 ns at slow_hot against 109 ns.
   * - B-m1
     - The drawing notes named a NOR latch and half-size gate dummies, where sr_latch is input inverters, a NAND pair and a dummy inverter, and the gate dummies are 0.3 of the main width on shared diffusion.
     - minor
     - The cells were drawn as built.
     - LVS of sr_latch matches (signoff/sr_latch.toml), and its input load imbalance is below 0.001%. The gate's LVS is open because signoff cannot read the kit's isolbox; the kit's KLayout deck run by hand matched its nine MOS devices. ``injection`` with the drawn gate: 0.15 / 0.07 / 0.03 / 0.26 LSB against 0.3.
   * - B-m3
     - The plan gave no time for the new runs against CI's budget.
     - minor
     - Each new run is timed, and CI stays under 45 minutes.
     - In the clean-clone CI run of commit aeb6cc3: the late_join configuration about 10 s of wall time, topplate_cap 14 s of one core over its four corners, slots4_ends 713 s and overrange 731 s over their four corners (190 s at most a corner). Outside CI: ``make perturbation`` 17.6 minutes on 8 cores for its 32 runs, ``make kpex`` about 100 s. CI took 1727 s of wall time.
   * - R5-1
     - A clean clone on another host ends SIGNOFF FAIL: slots4_ends at fast_hot stops at 11.77 us at xadc.xcore.outp and overrange at 18.02 us at outn, while the same commit passed on the host that landed it. At ff, 1.32 V, -40 C with wcs passives four-slot runs stop within 3.0 to 4.3 us at cmp_clk_a or outn.
     - serious
     - The comparator's tail has a keeper of tens of nA (thick-oxide PMOS, W/L 0.3/30 um, gate on avss) and its tail switch and reset devices are clocked through two inverters of W/L 0.3/0.5 um, whose edges are a few hundred ps. Scratch runs showed the drawn comparator's node capacitance and the boundary cell's 20 ps clock edge to be the cause, and the keeper alone not enough (doc/failures/comparator_reset_convergence.md). Landed with the comparator on the late node (C-4).
     - ``make perturbation`` on the committed circuit before the change: all eight runs at ff, 1.32 V, -40 C, wcs stop, between 3.0 and 28.4 us. After it: 32 of 32 runs reach their end (doc/crossings.md). In CI: slots4, slots4_ends and overrange run to their end at the four locked corners and at ff, 1.08 V, 85 C (four_slots_low_supply) in the clean-clone CI run of commit aeb6cc3. Two clean-clone runs before it stopped slots4_ends at slow_cold (41.6 us, then 32.9 us at the gate's isolbox), each time on another order of the gate's extracted capacitors; the extraction now writes them in one fixed order, and doc/failures/comparator_reset_convergence.md has both cases.
   * - R5-2
     - Capacitance added to the upper bits is charged to the input at sampling too, so it absorbs no gain: 1, 1/2, 1/4 and 1/8 unit on bits 8 to 5 take an ideal converter from 0.488% to 0.461% only.
     - serious
     - The same capacitors sit on a late node a side (leaf late_join), held at avdd while tracking and joined to the top plate after the sampling instant, with the comparator's input on it. B-1's cap of 0.4 unit no longer applies.
     - ``topplate_cap`` with every leaf drawn: gain error +0.031 / -0.037 / -0.038 / +0.097% (tt / slow_hot / slow_cold / fast_hot), within the 0.3% row and the 0.2% stretch. ``model_dnl`` over 16 seeds with the late weights: largest DNL 0.49 LSB (0.9 LSB limit, 0.47 before).
   * - R5-3
     - Two held-out sets of four slots near both ends read 3 LSB off at fast_hot and at ff, 1.08 V, 85 C, the row's limit.
     - serious
     - R5-2.
     - ``slots4_ends`` (codes 1011, 12, 541, 482) with its 1 LSB stretch row beside the 3 LSB row: 0 / 0 / 0 / 0 LSB (tt / slow_hot / slow_cold / fast_hot), so the 1 LSB stretch holds too. At fast_hot and the three crossings ``make perturbation`` reads 1011, 12, 541, 482 exactly.
   * - R5-4
     - KLayout-PEX's 2.5D engine puts the drawn array's top plate at 49.4 fF to ground against Magic's 32.7 fF, about 0.2% more gain error at fast_hot, unknown to the datasheet.
     - minor
     - The datasheet gives the gain error on both extractions. ``make kpex`` runs the second one (klayout-pex 0.11.1 in a Python 3.12 venv).
     - ``make kpex``: top_p 31.8 fF to avss and 17.6 fF to the substrate, 49.4 fF in all, in 53 s of one core; the gate's out net 1.72 fF in all. On that extraction the gain error would read about +0.23% at tt and +0.32% at fast_hot, over the 0.3% row at fast_hot; Magic's extraction, the sign-off's, gives +0.097%.
   * - R5-5
     - The leaves' layout plot names no block and has no scale, and the boundary stdcells simulate from their SPICE netlists, so rows read "met on the schematic".
     - minor
     - Each block is named on the plot and a 10 um bar is drawn. The kit's layouts of sg13g2_buf_2, sg13g2_nand2b_2, sg13g2_nand2_1 and sg13g2_inv_1 were given to signoff through [[cell]] entries, and then taken out again: their extracted netlists left the model's characterization without an operating point and stopped slots4_ends at slow_cold. Open in signoff/pending (boundary_cells_layout).
     - doc/leaves_layout.png, from the built GDS. With the kit's layouts, a CI run on a clean clone missed sndr and model_agreement at slow_cold and fast_hot (no operating point in the held sweep at 0.1 and 1.1 V and in the offset search) and four_slots_ends at slow_cold (timestep too small at 41.6 us). The same slots4_ends deck with the kit's SPICE netlists in place of the extracted cells ran through, and so did the model at fast_hot.
   * - C-1
     - With late weights the gain row, (C_samp - 512 Cu) / 512 Cu, cannot see the correction.
     - serious
     - The row is ``|C_samp / (W_fs x 512/511) - 1|``, with W_fs the full-scale weight, main and late weights of bits 8 to 0, taken through the join gates in sar_core. The converted figure from the end codes of slots4_ends stays beside it.
     - ``topplate_cap`` prints C_samp, W_fs, the late weights, the join gates' top side and the late node at every corner (R5-2). ``slots4_ends``: converted gain error 0 / 0 / 0 / 0% and offset error 0 / 0 / 0 / 0 LSB.
   * - C-3
     - "Same codes" under perturbation judges accuracy, not convergence, because kept inputs can lie within microvolts of a transition.
     - serious
     - Runs are judged by reaching their end. Codes are compared only where the last residue puts the input at least 0.25 LSB from a transition, elsewhere the sampled differential and the residue within 0.1 LSB. Perturbed both ways, and shown first to stop the committed circuit. A make target outside CI.
     - ``make perturbation``: 32 of 32 runs end, 20 of their 128 kept codes near a transition, whose plates moved by at most 3 uV. 20.5 minutes on 8 cores. ``tests/test_perturbation.py`` checks the judgement with known answers in both orders and garbled input.
   * - C-4
     - Each way of defining the tail meets a row: to avss costs decision time, to avdd tens of uA, a keeper of uA adds C_samp through the pair.
     - serious
     - The comparator moved onto the late node, held at avdd while tracking, so the pair is off then and its gate is not charged to the input, with a keeper of 23 to 101 nA. Landed in the same change as the late node.
     - ``decision`` at slow_cold: 140.1 ns against 150 ns (139.3 ns before), the keeper's current and the clock buffer's 0.4 to 0.7 ns delay taken together. ``topplate_cap`` at fast_hot: +0.097% (C-1). ``slots4_ends`` at fast_hot: 0 LSB.
   * - C-m1
     - An exact eighth unit is under MIM.a and MIM.f.
     - minor
     - Bit 5's late capacitor is the smallest legal MIM, 1.145 um square, 0.135 unit (2.15 fF at tt), drawn by hand because the kit's generator clamps small MIMs.
     - ``signoff run signoff/late_join.toml``: DRC 0, LVS match, the join gates' top side 0.77 to 0.81 fF against 3.5 fF. Its weight is in ``topplate_cap``'s late weights and in the model's bit 5.
   * - C-m2
     - The join gate puts junction on the top plate, and kickback at the strobe passes it.
     - minor
     - Offset against common mode is characterized through the join gates, in ``offset_cm`` and in the model's characterization.
     - ``offset_cm`` at ten seeds with the comparator on the late node: sigma of the drift 0.74 mV with join gates of 0.3 um and 0.23 mV with 1.2 um gates on the schematic (10 seeds each); with the drawn 1.2 um gates 0.46 mV, over the 0.39 mV stretch budget and in signoff/pending.
   * - C-m3
     - Join and hold controls as new outputs of sar_ctrl would float until d_cosim's first event (R3-1).
     - minor
     - late_join makes them from track, which rst_n forces through its boundary cell: join = NOR(track, track_d) and hold_b = NAND(track, track_d), with track_d two inverters of L = 1 um later, so the hold switch and the join gate never conduct together.
     - ``slots4`` at ff, 1.08 V, 85 C (four_slots_low_supply) and every run of ``make perturbation`` start with no fallback note.
   * - R4-3
     - The logic draws 10.0 uW at 2.4 MHz, eight times the analog core: 6.6 uW of flip-flop internal power over 45 flip-flops and 2.2 uW of clock tree. The Walden figure with the logic is 76 fJ.
     - serious
     - Every register is clocked through the kit's clock gate (sg13g2_lgcp_1, allowed in the flow's configuration) on the edges where it may load: a run gate, phase, word, early, late and ring gates, and a gate per decision bit. The counter is Gray-coded, dp and dn clear through their reset pins while track is high, and the clock tree is one root buffer on the free clock. dn keeps its flip-flops, because a dn decoded from the counter would pulse at every decision that sets dp (doc/logic_power.md).
     - ``flow``: 3.80 uW at typical Liberty against 4 uW (own row logic_power), 3.27 uW at the slow and 4.78 uW at the fast Liberty. The flow counts 51 flip-flops, 8 of them on every edge, in 15 clock domains and prints them with the power. Walden figure at tt 9.7 fJ for the analog core and 36.5 fJ with the logic, 13.9 and 50.4 fJ at fast_hot. ``make rtl_equiv`` compares the ports with the ungated logic over 200,000 random cycles with no mismatch.
   * - B-2
     - A mode change read at the c0 boundary comes after the ring moved at c3: antenna 2 enabled for 9 cycles with no conversion, and antenna 0 gets 2 and 14 cycles before its samples against 11 and 23.
     - serious
     - ant_count and en are read at the c3 edge of a kept conversion, where the next antenna is chosen. A change enables antenna 0 there and starts a dwell with a blanking conversion.
     - ``rtl_bench``: 0 failures in 52,831 checks, with ant_count changed at each of the 24 cycles of a dwell, at every cycle for two dwells, and standby entered at each cycle. A reference sequence judges track, valid, the enables, code and tag after every edge, and every sample's enable window (11 cycles before a blanking sample, 23 before a kept one). The planted fault count_immediate, which applies a new count at the next edge, fails it with 4,069 failures. ``count_change`` at tt: codes 0 LSB, tags 0, sequence 0.
   * - B-3
     - With the clock gated and en read only at a dwell boundary, the converter never leaves standby, and the reset synchronizer needs free clock edges.
     - serious
     - The reset and en synchronizers stay on the free clock, and the run gate opens as soon as the synchronized en rises. Standby logic power is printed against leakage plus about 0.5 uW.
     - ``rtl_bench``: 26 standby entries and exits, a reset during standby, en low for one cycle at each cycle of a dwell. ``rtl_reset`` on the RTL and on the routed netlist: en low for a dwell then high gives a blanking then a kept conversion on antenna 0, and an rst_n pulse during standby leaves the outputs known and the converter stopped until en rises. ``flow``: 0.76 uW in standby with the clock running, leakage 0.06 uW, over the 0.55 uW stretch row (signoff/pending).
   * - B-4
     - After gating 19 flip-flops and removing dn, 17 flip-flops still clock on every edge, and the logic is about 4.5 uW, not 3.
     - serious
     - Target 4 uW. Gates hang below other gates, so the decision bits and the ring see only the edges of their group, and 8 flip-flops clock on every edge: the four of the synchronizers and the four of the counter.
     - ``flow``: 3.80 uW with 51 flip-flops, per clock domain clk 4, gate_run 4, gate_phase 3, gate_word 12, gate_ring 10 and 2 on each bit's gate. Clock-gate slack at the slow corner 414.4 ns setup and 0.32 ns hold, at the fast corner 415.6 and 0.10 ns (own rows, at least 0).
   * - B-m2
     - In one-antenna mode the ring never rotates, so a ring that is not one-hot is never reloaded.
     - minor
     - With one antenna the ring reloads antenna 0 at every kept c3 edge, and a reload that changes the enables starts a blanking conversion (doc/failures/one_antenna_ring_reload.md).
     - ``rtl_bench`` forces 0110 in one-antenna mode: the next reading reloads 0001, and no kept sample comes less than 23 cycles after its enable. ``memory_one`` at every corner: slot memory between consecutive kept conversions 0.00008 / 0.0043 / 0.0164 / 0.00003 mV against 0.78 mV, codes and tags right.

Cases worked that held, from the first reading, are a +0.70 V conversion, the first frame after reset, a +0.85 V overrange at slow_cold, a 0.1 LSB input at slow_cold, rst_n released 2 ns before an edge, held-plate leakage at fast_hot, the drivers fed from 1.08 V to 1.32 V logic with their PMOS sources at vref, and the power budget.
