Design review
=============

The plan of the channel was reviewed before design work by reading the requirements and the plan, working concrete cases by hand at the worst corners and recomputing the budgets. No circuit was simulated in the review. A second reading of the plan added case I1. A reading of the first cut, with the mismatch rows run at every corner, added L1 to L6, a reading of the plan for the drawn core and the model added L7 to L11, and a reading of the drawn core with the thd bench run at three supplies and 40 mismatch samples added L12 to L18. A reviewer who had no part in it worked the follower's isolated p-well through before it was signed off, with ngspice, Magic and KLayout runs of its own, and added W1 to W3. A reading of the drawn blocks, with the channel run on all five extracted blocks and the harmonics traced node by node, added L19 to L25. A reading of the drawn channel, with its supply, ground and overload run outside CI, added L26 to L28. Each case below is covered by the test or run named in the table, and its state is as of the runs in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24 12

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - R1
     - THD at ss, 0 °C, 3.135 V and 1 Vpp estimated at −31 to −35 dBc, because a harmonic made inside the loop is suppressed only by \|1+T\| at 2f and the square-law term of MCS was left out.
     - high
     - THD budgeted at the worst corner with the loop gain at 2f. The first cut (MCS 700/1 µm) gave −34.7 dBc at tt, dominated by the drain modulation of MCS; MCS at L = 2 µm fixed it (design notes, THD).
     - thd and thd_mismatch rows at every corner
     - met: −44.3, −41.5, −41.7 dBc on the extracted core; the model applies the loop gain at 2f and 3f
   * - R2
     - An RC filter on the MLD gate turns the load into a resistor in the band, A0 falls from 40 to 25 and f3db at ss to 33 to 59 MHz.
     - high
     - MLD is cascoded by MLC, the filter capacitor is 10 pF, and the cascode gate is decoupled too.
     - f3db row at ss; ac bench prints A0 and phase margin
     - met: 91.2 MHz at ss, A0 53, extracted core
   * - R3
     - The drain pole sits at 65 to 90 MHz and A0 has no ceiling, so peaking at ff reaches 1.6 to 3.3 dB for A0 of 60 to 100.
     - medium
     - A0 is bounded by RD (about 3.1 kΩ) to 32 to 46, and CF with the Cgd of MCS damps the loop to 63 degrees of phase margin.
     - peaking row at every corner; crossing at ff and 0 °C
     - met: peaking ≤ 0.90 dB at the corners and ≤ 1.07 dB at the crossings, extracted core
   * - R4
     - RF of 1.15 to 1.25 kΩ puts zt35 at 61.1 to 61.8 dBΩ at tt and 62.3 dBΩ at ss.
     - medium
     - RF is 1.09 kΩ, one straight res_high_po body, chosen from the closed-loop ac run.
     - zt35 row at every corner; crossings with res low at ss and res high at ff
     - met: 60.76 dBΩ at tt, 61.71 at ss, 59.32 to 61.93 at the crossings, extracted core
   * - R5
     - A bent RF extracts 2 to 3 dB high, because LVS does not compare resistor bodies.
     - high
     - RF is one straight body with a dummy on each side in the layout.
     - zt35 on the extracted core
     - met: zt35 59.61 to 61.71 dBΩ on the extracted core
   * - R6
     - A circuit fault in RF can never be caught once tia_core is drawn.
     - high
     - The RF width slip becomes the layout fault; the circuit faults go into blocks that stay schematic (one-finger series switch, one-finger MBS).
     - faults check
     - met: the one-finger MBS is caught by thd, the one-finger series switch by f3db and by the model's own f3db row, and the RF width slip by LVS of the drawn core
   * - R7
     - The kit gives a fully-on nfet_g5v0d10v5 too little, or negative, thermal noise, so inoise reads low or nan.
     - medium
     - The noise bench prints every device's share and fails on nan. Where the kit gives the selected switch less than 4kT/ron, its share is replaced by 4kT/ron taken to the bus through a current injected across it; other negative shares count as zero.
     - one-switch run at each corner (design notes); noise row at every corner
     - met: 106, 98, 124 nA, switch corrected at every corner
   * - R8
     - MBF near weak inversion puts 3 to 5 pF on tia_out and buf, while a long channel drives MBS into triode at the top of the swing at ss.
     - medium
     - MBF is 2 mm at the minimum length of 0.5 µm; its capacitances are in the loop and buffer simulations.
     - thd row at ss; crossing runs
     - met: −41.5 dBc at ss; every crossing holds
   * - R9
     - A model built on the single-pole loop formula misses model_zt35 by 0.5 to 0.8 dB.
     - medium
     - The model solves the closed loop with A(s) holding the drain pole and Cgd and β(s) holding ron, the element, the input capacitance and CF.
     - model_zt35 row at every corner
     - met: the model reads 0.24 to 0.25 dB below the transistors at tt, ss and ff
   * - I1
     - No bench runs with oe low, so an output switch whose PMOS gate is tied to vss passes every row, and on the chip it connects a disabled buffer to a bus driven by another channel.
     - high
     - The function bench ends with oe low while the bus is held at four levels between the rails through 10 kΩ, and the row oe_off bounds the current from the channel into the bus. The slip is a planted fault.
     - oe_off row at every corner; fault tests/faults/oe_pmos_gate_to_vss.patch
     - met: ≤ 4.0 nA; fault caught
   * - L1
     - THD has 1.0 dB of margin at ff with mismatch (−37.0 dBc, sample 2), and the drawn core adds capacitance on the MCS drain and tia_out that lowers the loop gain further.
     - high
     - Nineteen attempts are recorded (design notes, THD margin for drawing). MBS on its own filtered bias and the follower at 2.5 mA over 600 µm brought the worst on the schematic to −38.6 dBc nominal and −37.7 dBc with mismatch. On the extracted core, with the bias mirrors moved off the follower sink's gate, it is −38.9 and −37.6 dBc. The −39 dBc target is not reached. An NMOS cascode on MCS made HD2 worse, because the drain modulation it removes was cancelling part of the square-law HD2 of MCS.
     - thd and thd_mismatch rows at every corner on the extracted core; crossings
     - met: −41.5 dBc nominal and −40.8 dBc with mismatch on the extracted core, after attempts 20 to 24 (L12, L15)
   * - L2
     - The gate of MBS takes vbp unfiltered, so the bias generators add about 25 nA in quadrature at the bus.
     - low
     - MBS has its own diode (vbb) and an RC filter of 0.3 MHz. XMN1 falls from 18.5 to 4.6 nA and the total from 108.2 to 106.3 nA at tt.
     - noise bench device shares at every corner
     - met
   * - L3
     - Mismatch ran at tt alone, while the thinnest margins are at ss and ff.
     - medium
     - The locked mismatch rows run at tt, ss and ff.
     - zt35_mismatch and thd_mismatch rows
     - met: zt35 59.48 to 61.86 dBΩ, THD −40.8 dBc at worst
   * - L4
     - The block testbenches had a runner of their own that typed the corners a second time.
     - low
     - The testbenches run through ``signoff sim`` from benches/blocks/blocks.toml, which includes the locked corners. The runner is gone.
     - ``make blocks`` at tt, ss and ff
     - met
   * - L5
     - spurfree.worst is called by no product code.
     - low
     - The datasheet takes its worst values through worst() and extremes().
     - its tests, through the code that calls it
     - met
   * - L6
     - Start-up is not stated.
     - low
     - No block is self-biased, because the bias block mirrors the iref pin. The power-up ramps of the function and power benches are the start-up evidence, and the README says so beside the stability evidence.
     - function row at every corner
     - met
   * - L7
     - MBS leaves saturation on the positive peaks at ss (bus at 2.88 V against 2.85 V), and the buffer and switch were checked below the real tia_out level.
     - high
     - MBS runs at 1.25 µA/µm with a V_DSAT of 0.21 V, and the bus_buffer testbench drives the real level (1.15 and 1.25 V, ±0.55 V). Buffer and switch give −53.9, −51.0 and −46.3 dBc at ss, tt and ff against the −50 dBc budget, so ff stays open.
     - bus_buffer testbench at every corner; thd rows
     - met: −57.6, −59.3 and −55.4 dBc at ss, tt and ff after L14
   * - L8
     - The one-finger MBS fault ends the thd post script with an error, which is no catch.
     - high
     - The post script prints thd_dbc and vpp_v whenever the raw file is complete, the row thd_swing holds vpp_v at 0.98 to 1.02 V, and each amplitude correction of the bench is capped at a factor of 2.
     - faults check (caught by spec:thd); unit test on a 0.1 Vpp record
     - met
   * - L9
     - f3db at ss and 85 °C (66.9 MHz on the schematic) is never simulated on the extracted core.
     - high
     - The row f3db_ss_hot runs the ac bench at ss and 85 °C in CI, and the crossings are run again on the extracted core.
     - f3db_ss_hot row; crossings after drawing
     - met: 77.3 MHz on the extracted core
   * - L10
     - Harmonic coefficients from DC transfer curves read the core's HD2 about 5 dB low and miss the switch's HD2 into the bus capacitance.
     - medium
     - The model takes its coefficients from a 35 MHz transient of the extracted core with the bus buffer, output switch and bus in place, and separates the buffer's own harmonics from the core's. The model bench prints its THD error against a channel transient of the same run.
     - model bench at tt, ss and ff
     - met: +1.0, +2.3 and −1.5 dB at tt, ss and ff (stretch row thd_model_error, ±3 dB)
   * - L11
     - The dynamic range of the stretch row had two readings, 9 dB apart.
     - low
     - dr_db is 20 · log10(0.354 V / v_n,rms), the rms of a 1 Vpp sine over the rms output noise from 17.5 to 52.5 MHz.
     - unit test (114 µV rms gives 69.8 dB); model bench
     - met: 69.8, 69.6 and 69.7 dB at tt, ss and ff (model bench)
   * - L12
     - THD at ss is bound by headroom at the top of the MCS drain swing, and 40 mismatch samples reach −36.7 dBc (sample 27), 0.7 dB from the limit.
     - high
     - The follower's body on its source lowers the drain swing, vbn is held against the sink's Cgd, and the follower's length sets the drain level between the ss and ff ends (design notes, THD margin at every corner).
     - make mismatch, 40 samples at ss and ff; thd and thd_mismatch rows
     - met: worst −40.07 dBc at ss (sample 31) over 40 samples and −40.4 dBc over the locked 8, with all five blocks extracted (make mismatch and CI of 6ed5d97); nominal −42 dBc not reached (thd_margin)
   * - L13
     - Once a block is drawn, a fault patched into its netlist alone makes LVS refuse it, so no circuit fault in a drawn block can be caught.
     - high
     - A fault in a drawn block is one patch of its netlist and its drawing script together, rebuilt with make layout extract: the follower header's gate on vss in tia_core, the series switch of one finger, MBS of one finger and the output switch's PMOS gate on vss. Each patched block still matches in LVS.
     - faults check of signoff/rx.toml; LVS of each patched block on a copy (design notes)
     - met: every fault is caught with all five blocks extracted (CI on a clean clone of 6ed5d97)
   * - L14
     - At ff the buffer and output switch give −46.3 dBc of HD2 and add nearly in phase with the core's, so −42 dBc cannot come from the core alone.
     - high
     - The Cgd of MBS moved its gate through a 5 pF filter; the filter is now 24 pF. The switch's PMOS has its n-well switched to a when enabled and to vdd when disabled, and its NMOS is 100 µm.
     - bus_buffer testbench at every corner; the model bench's buffer HD2 in place
     - met in the testbench: −57.6, −59.3, −55.4 dBc at ss, tt and ff. In place on the extracted blocks the buffer's own HD2 is −52.0, −52.1 and −51.0 dBc at tt, ss and ff after its output node was redrawn (make harmonics; design notes, Bus buffer output node), and at ff it is one of the two floors under THD (L25)
   * - L15
     - The first headroom levers add up to less than ss needs, and removing the cascode MLC would drop A to about 13.
     - high
     - The cascode stays. Each lever's figure was estimated from the drain-level slopes before it was built, and attempts 20 to 24 are recorded with their figures at each corner.
     - thd row at ss and ff; design notes
     - open at ff: −47.6, −43.3, −41.4 dBc at tt, ss and ff with all five blocks extracted after attempt 27 (make harmonics) against the −42 dBc target (pending thd_margin)
   * - L16
     - Clamping the mirror gate line in power-down would leave the chip's 50 µA flowing into the iref pin, while a row that leaves the pin out passes on leakage.
     - medium
     - A series switch opens the pin from the reference diode and a second switch clamps the gate line, and vbn through its filter, to vss. The powerdown bench feeds iref from a PMOS mirror on vdd and counts the pin's current in pd_current.
     - pd_current row at every corner
     - met
   * - L17
     - Extraction renames devices and splits fingers, so the noise post's selected switch and the model's buffer bias devices, found by instance name, would be lost or counted finger by finger.
     - medium
     - The noise post takes every transistor between ele0 and tia_in in the run's input_select, summed before the negative-power test and the 4kT/ron correction, and the model bench takes the bias block's devices on vbb. The bus_buffer testbench reads its @m vectors only in the schematic configuration of the block testbenches.
     - noise row and the model's noise at every corner; unit tests of the terminal search
     - met: 109.1, 101.3 and 126.9 nA at tt, ss and ff with all five blocks extracted (CI on a clean clone of 6ed5d97)
   * - L18
     - benches/core.sp repeats the loop-gain block of benches/ac.sp.
     - low
     - Both decks include one block, benches/loop_gain.inc, with their own probe nodes.
     - ac bench and the core's own row
     - met
   * - W1
     - The kit's p-well to deep n-well diode cannot stand in a transient: its series resistance scales to about 0.4 pΩ, it passes tens of µA under reverse bias, and on tia_out it puts THD at −31 dBc at ss.
     - medium
     - The junction is a linear 0.2 pF estimate in rx_channel on top of Magic's 120 aF/µm² overlap. A copy of the diode without its series resistance, on the extracted core, cost at most 0.2 dB of THD.
     - thd and ac rows with the estimate in place
     - met
   * - W2
     - The follower's body on out and its longer channel only work together. The long channel with the body on vss gives −33.8 dBc at ss, and the short one with the body on out −36.6 dBc at ff, so a layout that loses the deep n-well or ties the p-well taps to vss fails THD.
     - medium
     - Both landed in one change of the netlist and the drawing. LVS compares the body terminal, which the extraction gives as out for all 24 fingers.
     - LVS of tia_core; thd at ss and ff
     - met
   * - W3
     - The first comments on the follower claimed that its longer channel kept the drain level and that the well put 0.6 pF on out. The drain fell by 33 to 84 mV at l = 1.5 µm, and the well gives 0.26 to 0.41 pF.
     - low
     - The comments give the measured effect, and the drain level is set by the length chosen at 1.8 µm.
     - operating point of d in the thd copies (design notes)
     - met
   * - L19
     - A fault in a drawn block rebuilt with make layout alone would be simulated on the merged extraction left from before the patch, which either no longer matches the patched schematic (no run, so no catch) or still matches and hides the slip.
     - high
     - Every fault in a drawn block of signoff/rx.toml rebuilds with make layout extract, and the merge refuses an extraction older than its GDS. The core's RF fault stays on make layout, because LVS of signoff/tia_core.toml catches it before anything is simulated.
     - faults check of signoff/rx.toml; unit test of the merge on an out-of-date extraction
     - met: the faults check caught all 6 faults of signoff/rx.toml and the RF fault of signoff/tia_core.toml (CI on a clean clone of 6ed5d97); the merge's unit test passes
   * - L20
     - Listing rx_channel in signoff/rx.toml would hide the leaf extractions that the model bench reads, or label the table schematic again.
     - high
     - signoff/rx.toml lists the five leaf blocks, each with its merged extraction, for every row and for the model bench. The drawn channel is not assembled yet and stays in the pending list.
     - rx table with no schematic label; model bench at every corner
     - met: signoff/rx.toml still lists the five leaf cells, every row of its table reads met on their extractions and the model bench runs at tt, ss and ff; the drawn channel is judged apart by signoff/rx_channel.toml, which ends SIGNOFF PASS (CI on a clean clone of e451a00)
   * - L21
     - A top-level wiring fault of the bus across tia_in would move no row, because the bus follows tia_out and adds to CF, and tens of femtofarads move zt35 by less than 0.01 dB.
     - medium
     - No top-level layout fault is planted. The layout faults are those of the blocks: RF at half width in tia_core (LVS) and drain_plate_over_vdd, a met3 plate on the MCS drain over the vdd sheet that LVS passes and the peaking row catches (2.03 dB at tt).
     - faults checks of signoff/rx.toml and signoff/tia_core.toml
     - met: both caught (CI on a clean clone of e451a00). No fault is planted in rx_channel. Two block faults short to the channel's wiring over their block, so the channel is extracted by a make target that the faults' rebuild does not run (design notes, Channel drawn as one cell)
   * - L22
     - A narrower MLC at a higher current density raises its V_DSAT by about 35 mV at ss, about 2 dB of THD, and saves at most 0.06 pF on the drain.
     - medium
     - MLC is not a lever, and every device lever states its headroom cost at ss before it is built.
     - thd row at ss and make mismatch for each attempt
     - met: MLC was left at 800 µm in attempts 25 to 27; a trial that narrowed it was not kept, and the levers' headroom costs at ss are in the lever table (design notes, The levers by measured worth)
   * - L23
     - With all five blocks extracted, Magic's 1,190 fingers each with its own mismatch draw made one thd transient run past ten minutes, beyond the time of CI.
     - high
     - make extract writes a merged copy of each extraction (spurfree.merge): parallel fingers with the same nets, model and length become one device with w, the junctions and nf summed, so the kit's mismatch keeps the spread of the summed fingers. signoff/rx.toml simulates these.
     - rx table on the extracted blocks; unit tests of the merge
     - met: one thd transient takes 35 s at tt, and .ci/run took 7 min 52 s on a clean clone of 6ed5d97 with all five blocks extracted
   * - L24
     - The model bench puts the buffer's and output switch's HD2 about 10 dB below the in-place trace, so the model's THD agrees with the transistors only through errors that cancel.
     - high
     - A harmonic trace of the channel as product code, and the model's buffer distortion taken from it or from a bench within 2 dB of it.
     - the trace at tt, ss and ff; the model bench's buffer figure against it
     - met for the buffer: the model's buffer and switch HD2 is within 0.3 dB of the trace at tt, ss and ff (row model_buffer_hd2, model bench). The core's part is off by up to 3.6 dB, because 1 + T at 70 MHz is below 1 in magnitude, so thd_model and thd_model_error stay missed stretch rows (pending thd_model_stretch)
   * - L25
     - The MCS drain's capacitance is no lever for THD: 219 fF less moved it by +0.3, 0.0 and +0.3 dB, because the loop gain at 70 MHz stays near unity.
     - high
     - The levers are ordered by measured worth: headroom at ss, the buffer's output node, the core's own HD2. The drain wiring is struck.
     - each attempt recorded with its trace at tt, ss and ff
     - open at ff: attempts 25 to 27 took THD from −43.2, −41.0, −40.9 to −47.6, −43.3, −41.4 dBc at tt, ss and ff; at ff the follower's and the buffer's own HD2 and HD3 of −47.6 dBc hold it (design notes, Attempts 25 to 27; pending thd_margin)
   * - L26
     - The first two supply levers of the plan (a resistor in the series switches' gates, RD returned to vss) remove two paths that already cancel: input_select's share (0.237 at −138°) and RD's (0.209 at 48°) sum to −28.7 dB at 35 MHz and tt, and the gate resistor alone made the whole −9.0 dB.
     - high
     - The pair is kept as it is, its residual printed by the supply trace at every corner, and the levers aim at the load, the follower's drain and the in-phase part of the load's supply current, which a PMOS capacitor from vdd onto tia_in (XCBL) balances as the switches' gates balance RD.
     - make supply at tt, ss and ff; psr35
     - met for psr35: −24.6, −22.2 and −22.7 dB (signoff run of attempt 30). The pair's residual at 35 MHz is −28.8, −23.9 and −29.6 dB; with the rest brought down it is no longer 10 dB below the rest at ss (1.7 dB, was 8.4 dB), which stays in signoff/pending (design notes, Supply rejection)
   * - L27
     - The drain's capacitance to nodes that follow vdd (MSF's Cgd to fd, MLC's Cgd and drain junction, about 0.71 pF, and the drain's wiring) bounds psr35 near −20 dB, so a fault aimed at psr35 might never be caught.
     - high
     - The capacitance budgeted by device and the levers tried on copies of the extracted netlists before any was built (design notes, Supply rejection). Attempt 30 adds XCBL, puts MLC in an n-well of its own on its source, and filters the follower's drain (50 µm header, 30 pF to vss). The planted fault supply_balance_left_out comes with it.
     - psr35 and psr_band at every corner; make supply; faults check
     - met for psr35 and the fault (caught by psr35, faults check of the signoff run); psr_band is out of reach at −15.3, −14.7 and −14.4 dB, because at 52.5 MHz the pair alone leaves −21.7, −19.3 and −21.0 dB (pending rx:spec:psr_band)
   * - L28
     - The channel's vdd current at 35 MHz is not small: the follower carries the feedback current from vdd, about 0.67 mA peak to peak at 1 Vpp by estimate, about 1.6 mA in the low setting.
     - medium
     - The thd bench prints the 35 MHz parts of i(vdd) and i(vss) at 1 Vpp, and the datasheet gives them for sizing an array's rails.
     - thd bench at every corner (ivdd35_mapp, ivss35_mapp)
     - measured: 0.24, 0.37 and 0.18 mA peak to peak in vdd before attempt 30, where the follower's drain current met the bus buffer's nearly in opposition, and 1.22, 1.28 and 1.25 mA with the drain filter, which sends part of it to vss; vss carries 2.58, 2.56 and 2.70 mA. The low setting is not built yet

