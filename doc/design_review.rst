Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working
concrete cases by hand. A second reading of the plan and the specification added cases
R1 to R3. After the first circuit the revised plan was read again (cases 13 to 16), and
each repair of the second circuit and its documents (cases S1 to S15) is listed with the run that covers it. Each row gives the failing case, its severity, the fix now in the design and the
test or run that covers it. "Not yet built" names the part of the work that brings the
cover, and the item stays in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - d1 = 0 switches three DACs at once. With 40 pF of decoupling and 10 ohm plus 1 nH
       to the source, the reference droops 18 mV and the firing slice sees 5 to 12 mV of
       residue error at ff.
     - breaks ``dac_settling``
     - 1.5 um units (0.43 pC for that event) and ``refcap`` of at least 150 pF.
     - ``settle`` bench at every corner (codes 0, 63, 31, 32, 7, 8, 15, 16, 47, 48 back to
       back). The model takes the droop of this event and its recovery from its own block
       deck at each corner (``model`` and ``ramp`` benches, ``model_agreement``).
   * - 2
     - A ready signal taken from the RS latch alone never moves when a decision repeats
       (code 63), so the conversion stalls. A NAND of the StrongArm nodes races the latch.
     - breaks function
     - Completion ``RDY`` from the latch and the StrongArm nodes together, trailing the
       decision by a register setup.
     - Project rows ``rdy_margin`` and ``rdy_errors`` (``rdymargin`` bench, every corner,
       alternating decisions); ``convert`` at codes 0 and 63.
   * - 3
     - The offset deck's comparator has its own mismatch draw, so the trip error against
       it has a sigma of 4.2 mV and passes on only some seeds.
     - breaks ``trip_point``
     - The comparator's offset is read on the same instance, in the same ngspice session,
       as the differential input on its top plates when it fires at the trip point.
     - ``trip`` bench.
   * - 4
     - With TSEL = 3 the start pulse reaches only ``clksel_ba``, so CK3 never rises.
     - breaks ``trip_point`` and the tester
     - ``sar_logic`` drives a second start, STARTB = START and TEST and (TS3 or TS4), into
       ``clksel_ab``.
     - ``trip`` and ``testconv`` benches on all four slices.
   * - 5
     - DAC3 and DAC4 take their hypotheses on the sampling edge, about when the boosted gate
       falls, and move charge into the shared input.
     - margin on the ramp rows
     - START is a delayed copy of the falling CLK, placed after the boosted-gate fall.
     - Project row ``start_margin`` (``settle`` bench, every corner): from both boosted gates
       below 10% of the supply to the first DAC bit that moves, at least 0 ps.
   * - 6
     - 2,000 transistors at 38 to 54 s per conversion make CI take an hour.
     - CI time
     - Normal-mode benches use ``lasar_core``; the ramp runs in eight parallel segments.
     - CI log; the README records CPU time per conversion and the CI time.
   * - 7
     - With 4 mV offset sigma and 0.5% parasitic spread, DNL fails 0.75 LSB on a third of
       seed sets.
     - breaks ``model_dnl``
     - Offset sigma of 2.5 mV from 6 um^2 input devices, equal top-plate routing.
     - ``offset`` bench (30 seeds), and ``model_dnl`` and ``model_inl`` over 20 seeds, each
       seed's offsets and DAC units from its own block decks. The planted fault
       ``cdac_msb_unit_missing`` fails ``model_dnl``.
   * - 8
     - At track start the boosted gate jumps to the new input plus VDD while the top plate
       still holds the old sample, about 2.4 V across the switch at ff.
     - reliability
     - Slew-limited gate rise in the sampler.
     - Project row ``sampler_stress`` (``stress`` bench, alternating full-scale samples).
   * - 9
     - A TDO shift register loaded at every DONE never holds a frame, and a copy taken
       during capture mixes two codes.
     - breaks the tester readout
     - DONE from the d6 register; request and acknowledge between the TCK and DONE sides.
     - ``tb/test_ctrl_tb.sv`` in Icarus with TCK at a non-integer ratio to DONE, and
       ``tb/logic_tb.sv`` around the model (``logic`` bench, rows ``logic_bench`` and
       ``logic_reset``), which checks every frame against the second DONE after its request.
       The planted fault ``test_ctrl_handshake_slip`` fails ``logic_bench``.
   * - 10
     - A test-mode bit takes about 3 ns at ss, so six bits overrun a 40 MS/s window.
     - breaks the tester at ss
     - Test mode runs at 20 MS/s, and a frame without DONE is sent as invalid.
     - ``testconv`` bench at 20 MS/s at every corner, and ``make trip-ss``, the trip bench at
       ss, whose result is recorded in the README.
   * - 11
     - The loop margin was stated twice with different factors.
     - margin
     - One rule: the analog loop is at most 0.7 times the shortest digital loop.
     - Project row ``loop_ratio`` (``settle`` bench, every corner), and the residue error at
       every firing.
   * - 12
     - A late d1 just before the cut-off leaves the trial code 16 LSB from the true one.
     - minor
     - The bound is stated only for a pending slow decision.
     - None; stated in the datasheet.
   * - R1
     - A near-zero residue lets both StrongArm nodes fall together below the NAND
       threshold, the latch shows OUTP = OUTN = 1 and RDY fires both hypothesis slices.
     - breaks function (many LSB)
     - RDY = OUTP and not OUTN and (N node low) and (P node high), or the mirror term, so
       an undecided state never raises RDY.
     - Project rows ``rdy_margin`` and ``rdy_errors`` at every corner, with inputs of both
       signs down to microvolts.
   * - R2
     - The trip search ends after d1, so a slice whose return path never refires, or
       refires before its DAC settles, still passes ``trip_point``.
     - breaks the tester
     - Full test-mode conversions are simulated on every slice.
     - Project rows ``test_code_error``, ``test_firing_order`` and ``test_residue``
       (``testconv`` bench, codes 21 and 42 on every slice, every corner).
   * - R3
     - TDO has no frame marker, so a frame read one TCK early halves the code, and a dead
       slice's idle TDO reads as a code.
     - breaks the tester readout
     - Frame of idle 0, start bit 1, valid bit, six data bits. A request that sees no
       acknowledge within a stated number of TCK cycles is cancelled and sent with
       valid = 0.
     - ``tb/test_ctrl_tb.sv`` (frames, timeout frame, late acknowledge).
   * - 13
     - Test mode, slice 1, code 5: the pointer steps to bit 2 while RDY1 is still high with
       OUTN1 = 1, so the bit-2 stage is reset and held, and codes 0 to 15 read 16.
     - breaks function (test mode)
     - In test mode the pointer steps only after RDY of the selected slice has fallen, and bit
       n+1's trial value is set by bit n's own enable. In normal mode bit n's stage is enabled
       only after the pair's bit n-2 RDY has fallen.
     - ``testconv`` with codes 5, 21, 42 and 58 on every slice at every corner; project rows
       ``enable_margin`` (``settle``) and ``step_margin`` (``testconv``), at least 50 ps.
   * - 14
     - The MOSFET and CPU budgets did not close: a pointer-bypassed sar_logic in kit cells
       puts the core near 1,570 MOSFETs and 20 s per conversion, and CI near an hour.
     - CI time
     - Budgets of 1,600 MOSFETs and 20 s per conversion at the chosen integrator settings;
       test-mode benches on lasar_core; the trip search in one transient per slice; runs
       scheduled eight at a time; device bypass dropped as a lever.
     - CPU seconds printed by every run; ``.ci/run`` prints its wall and CPU time; the README
       records both.
   * - 15
     - The loop rule paired the ss analog loop with the ff digital loop, which asked for
       about 1 ns of selector delay at tt.
     - margin (stretch rows)
     - The 0.7 rule holds at each corner between that corner's own loops.
     - Project row ``loop_ratio`` (``settle`` bench prints both loops and their ratio at every
       corner).
   * - 16
     - A one-row ABBA input pair cannot mirror INP onto INN. 1 fF of difference between dp and
       dn is about 17 mV of offset in all four comparators, which costs code 0 or 63.
     - breaks ``ramp_missing_codes``
     - Cross-quad input pair with equal unshared drains and dummies, INP and INN routed as
       mirror images.
     - Row ``comparator_nominal_offset`` of ``signoff/comparator.toml`` (extracted comparator,
       within 5 mV at every corner); the ramp rows on the extracted core.
   * - S1
     - The analog loop (RDY through a pulse generator, an OR of the four RDYs and flops to the
       DAC bit) was 1.0 ns at tt and 1.4 ns at ss, longer than the digital loop, so
       ``dac_settling`` missed at every corner.
     - breaks ``dac_settling``
     - Pointer bypassed: each DAC bit is one set/reset stage written by the deciding slice's
       OUTP or OUTN qualified by its RDY; flops off the loop.
     - ``dac_settling`` and project row ``loop_ratio`` (``settle``, every corner);
       ``logic_table`` (``logicsim``, every corner).
   * - S2
     - The default trapezoidal rule doubled the residue error on the floating top plates, and
       a floating comparator tail let a held top plate drift by 38 mV in 20 ns (59 mV at ss).
     - breaks ``dac_settling`` and the test-mode rows
     - Integrator chosen per bench from one convergence run (design notes); comparator tail
       precharged to VDD.
     - Project row ``comparator_drift`` (``drift`` bench, every corner, at most 0.5 mV).
   * - S3
     - Test mode missed ``test_code_error`` and ``test_residue`` at ss.
     - breaks the test-mode rows
     - The new sar_logic and a settle delay of at least 1.5 times the analog loop at ss.
     - ``testconv`` rows at every corner; project row ``test_settle_ratio``.
   * - S4
     - The pointer rules of case 13 have no measured margin.
     - breaks function (stale decisions)
     - Margins printed from the whole core.
     - Project rows ``enable_margin`` and ``step_margin``.
   * - S5
     - ``logic_table`` checked every output 1.9 ns after its decision, so a correct but slow
       path at ss counted as an error while a path too slow for the loop rule could pass.
     - breaks ``logic_table`` at ss
     - The check time follows from the loop rule: RDY rise plus the logic's share of the
       analog loop at that corner, which is the specification's RDY-to-DAC budget for
       sar_logic (350 ps at tt and ff, 600 ps at ss).
     - ``logic_table`` (``logicsim``, every corner).
   * - S6
     - The ramp printed unfinished conversions, but no row held them.
     - a stalled conversion would pass the ramp rows
     - Project row.
     - Project row ``unfinished_conversions`` (``ramp``, every corner, at most 0).
   * - S7
     - The DAC units' mismatch had no bench, so the DAC's own DNL was not known.
     - model input missing
     - A bench reads every unit of one DAC over ten fixed seeds.
     - Project row ``dac_dnl`` (``dacunits``, ten seeds, at most 0.1 LSB); it also prints the
       unit sigma.
   * - S8
     - The corners cross: the specification's ranges allow fast and hot at low supply, and
       passives opposite to the transistors, which no locked corner covers.
     - unknown
     - ``make crossed`` runs each block's shortest bench at those crossings.
     - ``make crossed``, results recorded in the README.
   * - S9
     - At ss the fired slice's RDY fell while the selector's set pulse was on. The pulse,
       gated by that RDY, gave CK4 a runt of 0.96 V for 200 ps, the comparator neither
       decided nor held, and the conversion stopped.
     - breaks function at ss
     - The selector's delay starts only while the fired slice is enabled (cx1 is a NAND of
       the request and the enable), so the whole set pulse lies inside the enable.
     - ``convert`` and ``settle`` at every corner (no unfinished conversion), project row
       ``unfinished_conversions`` (``ramp``), and ``selector_delay`` of
       ``signoff/clksel.toml`` on the extracted selector.
   * - S10
     - After the comparator's speed round the d1 = 0 step's residue first swung the wrong way
       and then crept in behind the slowest bit, so the analog loop exceeded 0.7 of the
       digital loop at every corner.
     - breaks ``loop_ratio``
     - Every weight has the MSB's driver width per unit, and the split stage of weights 8 to 1
       was doubled. The ratio is 0.61, 0.74 and 0.59 at tt, ss and ff; ss stays open after
       three rounds (design notes).
     - Project row ``loop_ratio`` and ``dac_settling`` (``settle``, every corner).
   * - S11
     - The top-plate parasitic, mostly the comparator's input capacitance, does not follow
       the MIM corner (10.3%, 12.9% and 16.4% of the DAC at ss, tt and ff), so a fixed
       reference span moves full scale by about 5% between ss and ff.
     - breaks ``function_corners`` at ff and test-mode codes 5 and 58
     - Span centred between the ss and tt parasitic (0.894 V), inside the window that keeps
       code 63 within a full-scale ramp at ss and the convert bench within 1 LSB at ff.
       Codes 5 and 58 stay one LSB off at ff (design notes).
     - ``function_corners`` (``convert``), ``test_code_error`` (``testconv``) and the ramp rows,
       every corner.
   * - S12
     - test_ctrl loaded D into its code register on the DONE rise, the edge at which D
       settles, so the routed block missed setup by 0.60 ns at the slow corner.
     - tester reads a torn code
     - The DONE side of test_ctrl takes DONE's fall (the next track phase), and D holds
       from the sixth decision until the next sixth decision.
     - Row ``flow_setup_slack`` (``flow``, slow and fast corners with 5% derate), and
       ``logic_bench``, which counts a conversion at DONE's fall.
   * - S13
     - The comparator block deck built its search bracket with ``compose``, which reads a
       list of negative numbers as one difference, so the offset search ran from a wrong
       bracket and gave -15 mV for a comparator whose offset was -5.8 mV.
     - wrong model input, ``model_dnl`` too pessimistic
     - The bracket is built from vectors, and a comparator that never decides both ways in
       the bracket stops the run.
     - ``model`` bench, which prints each run's four offsets.
   * - S14
     - The model put out the pending trial code on a conversion that CLK cut off, where
       sar_logic keeps the code of the conversion before.
     - model disagrees with the circuit on a stall
     - The model keeps D, as the circuit does.
     - ``tests/test_model.py`` (cut-off keeps the code before).
   * - S15
     - At ss, one flip-flop input plus 10 fF on lasar's D0, the latch's unbuffered node,
       turns odd codes even.
     - wrong code
     - The datasheet's Timing section states the specified output load.
     - ``convert`` and ``ramp`` carry that load.
