Design notes
============

Each failure met while building the channel is kept here with its cause and fix. Figures name the run that made them. Every figure is from the schematic unless it says otherwise.

MOS capacitors with the gate on the wrong terminal
--------------------------------------------------

The first tia_core peaked by 7 dB near 40 MHz, and the drain of MCS looked like 4 to 8 pF that fell with frequency. The filter capacitors on the MLD gate, the cascode gate and vbn had been written with the node on the drain terminal (``XC node vdd vdd vdd``), so each was an idle transistor and the bias lines followed the signal. Fix: the gate takes the node (``XC vdd node vdd vdd``). The same capacitors first used L = 20 µm, whose channel resistance (about 1.4 kΩ) is above their reactance at 35 MHz, so they now use L = 4 µm with more fingers.

Loop gain and damping
---------------------

With a plain cascoded load, A0 was about 140 and the drain pole near 15 MHz, which left 28 degrees of phase margin and 4 to 7 dB of peaking, and a larger CF did not cure it. Fix: RD (res_high_po, about 3.1 kΩ) from the MCS drain to vdd bounds A0 to 32 to 46, and CF of 0.2 pF with the Cgd of MCS gives 63 to 65 degrees at a crossover near 60 MHz (ac bench at tt, ss and ff). The cascode gate (vbpc) comes from a narrow diode of about 7 kΩ, so the Cgd of MLC made it follow the drain. It is now decoupled inside tia_core.

Model bins and finger width
---------------------------

Plain ngspice picks a model bin by the total width, so a 1.6 mm PMOS had no model and a 20 µm device with two fingers landed in another bin than its 10 µm fingers. The kit's own ngspice set-up (``set ngbehavior=hsa``) bins by finger width. Fix: signoff/rx.toml sets it in ``[spice] init``, the block testbenches refuse to run without it, and every instance still stays inside the 1 mm bins of the 5 V devices and the 100 µm bins of the native device.

THD of the first cut
--------------------

The first cut, with MCS at W = 700 µm and L = 1 µm, gave −34.7 dBc at tt with HD2 at −35 dBc (thd bench). The harmonics were read at each node of the chain. HD2 was −40.5 dBc at the MCS drain and −37 dBc at tia_out, and the buffer and output switch brought it to −35 dBc at the bus.

These attempts were recorded, each at tt, ss and ff unless stated:

1. MLC at 400/1 µm gave −40.8 dBc at tt and −41.1 dBc at ss, but −33.4 dBc at ff, because the narrower cascode needed more gate drive and pushed MLD into triode (vds 0.2 V at ff).
2. Doubling the follower current changed HD2 at tia_out by 0.3 dB (tt only).
3. MCS at 6 mA gained 1.3 dB at ff.
4. MCS at L = 0.5 µm made HD2 −24 dBc at ff.
5. An ideal cascode on MCS, a diagnostic with a controlled source that never entered the netlists, moved HD2 at tia_out from −31.4 to −44.3 dBc at ff.

The cause was the drain modulation of MCS, whose drain swings 1.3 Vpp and reaches 0.7 V at ff and 85 °C. Fix: MCS at L = 2 µm and W = 900 µm, which has less DIBL and a higher V_GS, so the drain sits higher. The thd bench now gives −42.3, −39.2 and −37.6 dBc at tt, ss and ff. Its gm is 17.5 mS (sizing table), below the 30 mS of the first budget, and the noise row still holds with 108 nA at tt.

The output switch cannot be both about 15 Ω flat and −55 dBc of HD2 at ss. The n-well of its PMOS at vdd leaves that device nearly off below 1.5 V, and the NMOS turns off near 1.9 V. A wider gate did not help, because its own nonlinear channel charge is driven through the follower's output resistance. The switch was kept at 300/800 µm (block testbench, 10 to 25 Ω at ss). Buffer and switch together give −45 to −51 dBc at the bus in their block testbench, against −55 dBc budgeted for each. The chain is inside the THD row, but it is the first place to look when ff loses margin.

Testbench faults
----------------

The first thd bench never finished. Each ngspice analysis opens a new plot, so the amplitude vector of the ac plot was not visible in the transient plot. The ``alter`` of the source then read an empty list and set a 35 MA amplitude, and a ``while`` loop kept retrying. Fix: values cross analyses as control variables (``set x = $&vector``), and the loop is a fixed ``repeat 3``. The isolation bench met the same scoping when it raised sel to the supply value.

ngspice writes no raw file and still exits 0 when ``write`` names a plot that does not exist, and an ascii number cut short still parses. Fix: every post script fails on a missing file, and the raw reader treats a line without its newline as truncation.

The datasheet generator read the commit after it had written its plots, so every datasheet named its runs as those of a commit "with uncommitted changes". Fix: it reads the commit before it writes anything.

After the follower change the ac bench printed phase margins of 415 to 422 degrees. The continuous phase of the loop gain had passed once round before the crossover, and the margin is taken from it directly. Fix: the ac and core benches subtract 360 degrees from a margin above 180.

The first core deck of the model bench wrote the integrated noise in place of the densities. ngspice numbers its plots by a counter that earlier ac runs had moved on, so ``setplot noise1`` named no plot and the write took the current one, the integrated noise. Fix: the deck selects ``setplot previous`` right after each .noise, which is the density plot, and the bench reads every raw file as one plot of the expected vectors.

The first datasheet listed every fault as caught by "spec", because it cut the faults check's text at its first colon, which also separates a check from its row (``spec:f3db``). Fix: the generator reads the check and row up to the colon that ends them, and a unit test holds both forms.

The datasheet of e451a00 gave THD at ss as −43.3 dBc where the thd row of CI read −43.4 dBc. Its list of open items quoted ``make harmonics`` of an earlier commit, and its comparison of the model with the transistors took the transistor figures from ``make model``. Fix: a figure that a row of ``signoff run signoff/rx.toml`` also gives is taken from that run's values.csv, each table, plot and caption names the run that made its figures, and the Source column says whether a row comes from the model, the schematic or the extracted layout. The distortion plot now carries the thd row at 1 Vpp as markers beside the model's sweep, because the model puts its worst corner at ss (−39.99 dBc) where the transistors are worst at ff (−41.3 dBc).

Thermal noise of a fully-on switch
----------------------------------

One series switch (560/0.5 µm, gate at vdd, both ends at 1.0 V) was run alone in .noise at each corner (benches/blocks/switch_noise.sp). The kit gives its channel noise as a fraction of 4kT/ron.

======  =======  ============================
Corner  ron (Ω)  kit power over 4kT·ron
======  =======  ============================
tt      5.5      0.23
ss      5.9      0.36
ff      5.8      0.29
======  =======  ============================

In the whole channel the kit also gives negative noise power to the shunt switch that holds the unselected element at ground and to two inverter NMOS, each fully on with its source at 0 V. The noise bench therefore replaces the selected switch's share by 4kT/ron taken to the bus through a current injected across the switch, counts the negative shares as zero, and prints both. At tt the kit gives the switch 14.1 nA and the correction 20.6 nA, and the total rises from 107.1 to 108.2 nA (noise bench).

THD margin for drawing
----------------------

The first cut gave −37.6 dBc at ff and, with mismatch at every corner, −37.0 dBc (ff, sample 2). The harmonics were read at the MCS drain, tia_out, buf and the bus in a copy of the thd bench, one corner at a time with ``signoff sim``. At ff the core gave −41.5 dBc of HD2 at tia_out and the buffer raised it to −38.3 dBc. At ss the core gave −41.0 dBc of HD2 and −42.2 dBc of HD3. The loop gain at 70 MHz is 0.77 at tt (−2.3 dB, core bench), so a second harmonic made inside the loop is not suppressed at all, and THD rests on the open-loop linearity of each stage.

Two mechanisms pull the level of the MCS drain in opposite directions. At ss and 0 °C the drain rests at 1.74 V and swings 1.33 Vpp, because the body effect of the native follower leaves it a gain of about 0.79. The top of that swing leaves the cascoded load only 0.24 V beyond its two saturation voltages. At ff and 85 °C the drain rests at 1.58 V, so MCS sees 0.9 V at the bottom of the swing and its drain modulation sets HD2. Every attempt below that lowered the drain helped ss and hurt ff, and the reverse.

Each attempt was run with the thd bench's stimulus at 1 Vpp on the bus. The figures are bus THD in dBc on the schematic.

=====  ===================================================================  ======  ======  ======  ====================================
No.    Change from the first cut                                            tt      ss      ff      Outcome
=====  ===================================================================  ======  ======  ======  ====================================
0      first cut                                                            −42.3   −39.2   −37.6   reference
1      MBS 2400/1 µm at 1.25 µA/µm on its own filtered bias                         −37.4   −38.6   buffer gain falls to 0.92, ss worse
2      as 1 with MBS 1200/0.5 µm                                                    −36.7   −38.5   not kept
3      follower sink 2.5 mA                                                         −35.0   −38.7   drain 63 mV higher, ss worse
4      MCS at 5.6 mA (1250/2 µm), load and RD scaled                                −38.9   −37.9   small gain, 5 mW more
5      NMOS cascode on MCS, gate held by a fixed source per corner                  −34.9   −30.4   cascode in triode at the bottom
6      3 and 4 together                                                     −41.7   −34.9   −39.3   ss worse
7      1, 3 and a wider load (MLD 2400/1, MLC 1200/0.5 µm)                          −32.6   −37.2   MLC in triode at the top at ss
8      as 7 with the cascode gate 0.1 V higher                                      −32.2   −36.3   MLD near triode
9      1 and the follower at 600 µm and 1.5 mA                                      −41.9   −36.4   drain 50 mV lower, ff worse
10     9 and MCS at 1400/2 µm                                                       −40.9   −33.4   ff drain modulation
11     1 and the follower at 400 µm                                         −43.4   −39.5   −37.7   balanced, ff limits
12     1, 3 and the follower at 600 µm                                      −43.4   −39.0   −38.6   kept
13     as 12 with the follower at 800 µm                                    −43.4   −41.4   −37.8   ff worse
14     12 and 4                                                             −43.6   −38.3   −39.2   ss worse, 5 mW more
15     12, MLD 2×1200/1 µm on a 1.67 µA/µm diode, MLC 1200/0.5 µm                   −39.4   −37.7   HD3 at ss 3 dB lower, HD2 not
16     12 and an NMOS cascode 1800/0.5 µm, gate at 1.2 to 1.5 V                             −36.4   best gate voltage; −27.1 at 1.2 V
17     12 and 4 with RD kept, A0 of 42 to 60                                −43.5   −38.6   −38.2   no gain
18     as 17 with RD 27 % longer, A0 of 48 to 69                            −43.3   −38.7   −37.6   no gain, peaking 0.8 dB
19     12 drawn, and the bias mirrors on the reference diode (extracted)    −44.1   −38.9   −38.9   kept, see bias coupling below
20     19, bus source gate held by 24 pF, output switch on a switched well  −44.9   −39.3   −39.4   kept, buffer and switch below
21     20 and the follower's body on its source, l 1.5 µm                   −43.3   −41.3   −40.0   kept in part, schematic
22     21 and vbn held by 24 pF                                             −45.1   −43.1   −41.4   kept, schematic
23     22 and the follower at l 1.8 µm                                      −44.9   −42.2   −41.8   kept, schematic
24     23 drawn in deep n-well (extracted)                                  −44.3   −41.5   −41.7   kept, −42 dBc not reached
=====  ===================================================================  ======  ======  ======  ====================================

Attempt 12 is kept. MBS runs at half its former current density on a diode of its own (vbb), behind an RC filter of 0.3 MHz, and its V_DSAT falls from 0.29 to 0.21 V. The native follower carries 2.5 mA over 600 µm, so its V_GS and the drain level stay where they were while the follower itself is more linear. The power at tt rises from 28.6 to 32.2 mW. The faster follower also damps the loop less. Peaking rises from 0.04 to 0.47 dB at ss and the phase margin at tt falls from 63 to 59 degrees (ac bench, schematic), both still far inside the peaking row's 1.5 dB. zt35 at ss rises by 0.1 dB to 61.6 dBΩ.

With the mismatch rows at tt, ss and ff (``signoff run signoff/rx.toml --only spec``, 8 samples each) the worst THD is −37.7 dBc at ss, sample 2, and the nominal worst is −38.6 dBc at ff. That is 1.1 dB better than the first cut, but short of the −39 dBc that was set as the margin for drawing, so the item stands in the pending list with this figure. Attempts 15 to 18 came after and were not kept.

The bus_buffer testbench now drives the buffer at the channel's real tia_out level (1.15 and 1.25 V, ±0.55 V, through 60 Ω) with the out_switch and the bus as its load. Buffer and switch together give −53.9, −51.0 and −46.3 dBc at ss, tt and ff (``make blocks``), against the −50 dBc budgeted. At ff the HD2 at buf stays near −47.5 dBc whether MBF is 2000/0.5, 2000/0.8, 2000/1 or 4000/0.5 µm, whether MBS carries 3 or 4 mA, with the drain junctions of MBF or MBS removed, and with a 1 Ω source in place of 60 Ω. Its source is therefore not the drain modulation of MBF, the junctions or the input capacitance, and it is not found yet.

Attempt 16 settled the question of the NMOS cascode. With the drain modulation of MCS taken away, HD2 at tia_out at ff rose from −40.6 dBc to between −27 and −35 dBc for every cascode gate voltage from 1.2 to 1.5 V. The drain modulation had been cancelling part of the square-law HD2 of MCS, whose gate swings 35 to 55 mVpp because the loop gain at 35 MHz is only 1.7 to 2. A cascode therefore needs a higher loop gain at 70 MHz beside it, and more A0 alone (attempts 17 and 18) did not give that, because the drain pole sets the gain there. The remaining levers are a smaller capacitance on the MCS drain and a more linear input stage, and both change the architecture.

Bias noise through MBS
----------------------

The gate of MBS used to take vbp unfiltered. Its bias generators (XMN1, XMP0) gave 18.5 and 8.8 nA of the 108.2 nA at tt (noise bench shares). With MBS on its own filtered vbb, XMN1 gives 4.6 nA, XMP0 is below 2.5 nA, and the total is 106.3 nA. XMN2, which sets the cascode gate vbpc of the load, still gives 12.9 nA.

Bias coupling through the follower sink
---------------------------------------

The model bench holds tia_in through 1 F and reads the core's gain in place. On the extracted core that gain rose from 39 at 1 kHz to 82 near 0.5 MHz, and at 10 MHz it lagged by 27 degrees where its drain pole accounts for 12. The whole channel showed the same thing as a 0.3 dB bump at 0.34 MHz (ac bench at tt). Holding vbn at AC ground in a copy of the core deck removed both, and holding vbp or vbb did not. The Cgd of the follower sink MSK couples tia_out onto vbn, and vbn also drove the gates of the three mirrors XMN1, XMN2 and XMN3. vbp and vbpc therefore moved with the output and turned the load current up as the output rose, a positive feedback through the bias lines. Within the band it cost gain and phase, 25.1 against 27.1 in |A| at 35 MHz.

The mirrors now take their gate from the reference diode, and the RC filter of XRN and XCN serves the follower sink alone. vbp and vbb keep the RC filters inside tia_core and bus_buffer, and vbpc its capacitor. With the extracted core, one bench at a time with ``signoff sim``, the change gives:

===================  =================  =================  =================
Figure               tt                 ss                 ff
===================  =================  =================  =================
zt35 (dBΩ)           60.61 → 60.41      61.59 → 61.39      59.35 → 59.18
f3db (MHz)           77.8 → 80.2        75.1 → 77.2        76.4 → 78.9
peaking (dB)         0.36 → 0.54        0.37 → 0.50        0.18 → 0.41
phase margin (°)     58.9 → 60.6        59.4 → 61.3        60.3 → 61.8
THD (dBc)            −42.6 → −44.1      −38.5 → −38.9      −38.3 → −38.9
noise (nA)           104 → 106          97 → 99            122 → 124
===================  =================  =================  =================

Peaking is read against the level at 1 MHz, which the bump no longer lifts, so it rises although the loop has more phase margin. The mirrors now carry the reference diode's own noise, which the filters downstream take out of the band except for about 2 nA. With 8 mismatch samples at ss and at ff (``signoff sim signoff/rx.toml thd --samples 8``) the worst THD is −37.6 dBc at ss, sample 3, against −37.3 dBc before, and −38.6 dBc at ff. The −39 dBc margin is still not reached.

THD margin at every corner
--------------------------

The extracted channel of attempt 19 gave −38.9 dBc at ss and at ff, and 40 mismatch samples at ss reached −36.7 dBc. Attempts 20 to 24 took it to −44.3, −41.5 and −41.7 dBc at tt, ss and ff, with −40.8 dBc the worst of the locked mismatch samples (``signoff run signoff/rx.toml``, extracted core). The nominal target of −42 dBc at every corner is missed by 0.5 dB at ss and 0.3 dB at ff, so it stays in the pending list.

Buffer and output switch
~~~~~~~~~~~~~~~~~~~~~~~~

The chain was split in copies of the bus_buffer testbench (``signoff sim`` at each corner, schematic). The out_switch was replaced by a 15 Ω resistor, then the bus load was moved to buf, then the load was taken away. THD at the bus, dBc:

=========================================  ======  ======  ======
Case                                       ss      tt      ff
=========================================  ======  ======  ======
buffer and switch as drawn in the plan     −53.9   −51.0   −46.3
switch replaced by 15 Ω                    −49.5   −51.6   −52.1
bus load on buf, no switch                 −49.5   −51.7   −52.1
no load                                    −52.1   −59.0   −62.1
=========================================  ======  ======  ======

The buffer itself was about −52 dBc into the bus capacitance, and the switch added to it at ff and cancelled it at ss. At ff with the load on buf, an ideal 1 nF on the gate of MBS gave −62.1 dBc, while MBS at 4 mA, MBF at 4000 µm and both drain junctions removed moved it by at most 1.2 dB. The cause was the Cgd of MBS (about 0.6 pF) against the 5 pF that held vbbf. About a tenth of the bus swing reached the gate of MBS, and the source current moved with the output. The filter capacitor is now 24 pF (pfet 2000/4 µm) with XRB shortened to l = 25 µm, so the corner stays near 0.3 MHz. With the load on buf at ff, 5, 10, 20 and 40 pF of ideal capacitance gave −54.9, −56.6, −58.4 and −59.9 dBc.

With vbbf held, the switch set the rest. At ff its NMOS turns off inside the swing, and at ss the PMOS carries the whole swing with a body effect that changes its resistance by a factor of two. Wider devices were worse (PMOS 1600 µm: −54.0, −51.6 and −50.1 dBc at ss, tt and ff). The PMOS n-well on a, with the NMOS cut to 100 µm, gave −57.8, −59.8 and −56.6 dBc. The well cannot stay on a with oe low, because a bus driven above buf by another channel would forward-bias the PMOS drain junction. Two small PMOS therefore switch the well to a when enabled and to vdd when disabled (XMWA, XMWB). The bus current with oe low is now 4.0 nA at worst (function bench, ff).

Buffer and switch together now give −57.6, −59.3 and −55.4 dBc at ss, tt and ff in the bus_buffer testbench, and −65.4, −60.0 and −55.3 dBc of HD2 in place (model bench of ``signoff run signoff/rx.toml``). The n-well junctions of MBF and of the switch's PMOS sit on buf and are not in the schematic, because the kit's PMOS model has no well terminal. They are read when bus_buffer and out_switch are drawn. The in-place figures above came from the model's split with both blocks on their schematics, and the harmonic trace of the extracted channel later put the buffer's own HD2 at −49 to −50 dBc (Where THD is made).

MCS drain headroom
~~~~~~~~~~~~~~~~~~

Each lever's figure was estimated from the slopes of attempts 3 and 9 (1 dB per 15 to 19 mV of drain level at ss, 1 dB per 42 to 57 mV at ff) before it was built. The figures below come from copies of the thd bench that also print the drain's extremes and the harmonics at d, tia_out, buf and the bus, on the schematic unless stated.

Attempt 21 ties the native follower's body to its source. The follower's gain rises from 0.80 to 0.90 and the drain swing falls from 1.30 to 1.17 Vpp, about 65 mV less at each end. At a held drain level that was estimated at 3 to 4 dB at ss and 1.1 to 1.5 dB at ff. The follower's V_GS falls with the body effect, so the drain level was raised back with a longer channel. At l = 0.9 µm the drain sat 0.19 V lower, and THD was −44.9 dBc at ss but −35.4 dBc at ff. At l = 1.5 µm it gave −43.3, −41.3 and −40.0 dBc against −44.8, −39.7 and −39.1 dBc, so ss gained 1.6 dB and ff 0.9 dB. Higher follower current (3.5 mA, l = 1.2 µm) gave −39.5 and −40.3 dBc at ss and ff, and l = 4 µm gave −37.4 dBc at ss, because its gate capacitance on d lowered the loop gain. Neither was kept.

At ff the drain's HD2 was −46.5 dBc but tia_out's −42.7 dBc, so the output stage made it. A diagnostic 20 pF on vbn gave 1.8, 1.8 and 1.4 dB at tt, ss and ff, because the Cgd of the follower sink MSK moved vbn by about 4 % of the output swing, the same mechanism as in the bus source. Holding vbpc or vbpf the same way made ff 1.5 dB worse and was not kept. Attempt 22 gives XCN 24 pF (nfet 2000/4 µm) and shortens XRN to l = 20 µm, which keeps the filter's corner near 0.2 MHz. It gave the estimated figures, −45.1, −43.1 and −41.4 dBc.

Attempt 23 spends the margin at ss on ff. l = 1.8 µm raises the drain by about 25 mV, estimated at −1.5 dB at ss and +0.5 dB at ff. It gave −44.9, −42.2 and −41.8 dBc (l = 2 µm gave −41.7 and −42.1 dBc at ss and ff).

Attempt 24 is attempt 23 drawn and extracted (below): −44.3, −41.5 and −41.7 dBc. The noise is 106, 98 and 124 nA, f3db at least 77.3 MHz (ss at 85 °C), peaking at most 0.90 dB, zt35 at ss 61.71 dBΩ and power 32.3 mW at tt (``signoff run signoff/rx.toml``). The higher loop gain of the faster follower raises A0 to 46, 53 and 37 and the loop gain at 35 MHz to 6.3 to 6.9 dB, at a phase margin of 57 to 58 degrees (ac bench). zt35 at ss rises by 0.32 dB toward its limit, and peaking by up to 0.4 dB.

The remaining HD2 is the core's own at both ends of the drain window, so the next step is the architecture change named above: a smaller capacitance on the MCS drain (487.5 fF of it is wiring), or a more linear input stage. A follower sink current that follows the supply and temperature was estimated at about 30 mV of drain level at ss, 0.6 dB at ff, and was not built.

Isolated p-well of the follower
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

No rule of Magic's full set or of the kit's KLayout deck keeps the 5 V native NMOS out of a p-well isolated by deep n-well, and Magic extracts its body as the p-well node. layout/tia_core.py draws the deep n-well under the follower's array, an n-well ring over its edge with an n+ tap ring on vdd, and the p-well taps on out. The ring lies 1.33 µm from the load's n-well, under the 4.5 µm that Magic asks between deep n-well and another n-well, so the gap is filled and the ring joins the load's well on vdd. The wider array at l = 1.8 µm first put RD 0.3 µm from MLC (Magic's li.3, nwell.2a and tap rules). RD is now centred in its gap. The block keeps its 158.5 × 166.0 µm, and the MCS drain net holds 487.5 fF of wiring against 435.4 fF before, from the longer gate bars (extracted netlist).

The p-well is about 1500 µm² with 160 µm of edge. Magic gives it 120 aF/µm² to the deep n-well as a linear capacitance, and the kit's junction data give about 0.38 pF at 2 V of reverse bias. The difference, 0.2 pF from tia_out to vdd, is an estimate in rx_channel beside the wire capacitors, and the model bench puts it into its core deck from there. The kit's parasitic diode for this junction (sky130_fd_pr__model__parasitic__diode_pw2dn) cannot stand in a transient. With area = 2500 and perim = 210 it gave 0.62 pF in .ac, but a 28 µA mean current and heavily distorted peaks under a 1.6 to 2.6 V reverse sine, because its series resistance scales to about 0.4 pΩ at that area. On tia_out it made THD −23 to −29 dBc. A copy of the model without the series resistance, applied to the extracted core, cost at most 0.2 dB of THD and 0.05 dB of peaking. The review of the change is case L19 to L21 in the design review.

Longer mismatch run
~~~~~~~~~~~~~~~~~~~

``make mismatch`` runs the thd and ac benches through 40 fixed-seed mismatch samples at ss and at ff on the extracted core (``signoff sim signoff/rx.toml BENCH --corner C --samples 40``, after attempt 24). CI keeps the 8 locked samples.

=========  ======  ===================  ======  ===================  ===================
Figure     Corner  Mean                 σ       Range                Worst
=========  ======  ===================  ======  ===================  ===================
THD        ss      −41.41 dBc           0.47    −42.11 to −40.19     −40.19 (sample 27)
THD        ff      −41.72 dBc           0.24    −42.32 to −41.33     −41.33 (sample 4)
zt35       ss      61.70 dBΩ            0.09    61.52 to 61.86
zt35       ff      59.61 dBΩ            0.09    59.43 to 59.77
=========  ======  ===================  ======  ===================  ===================

After the power-down devices (``make mismatch`` on a clean clone of 054c94c) the same run gave −41.22 dBc mean, σ 0.51 dB and −40.04 dBc at worst (sample 26) at ss, −41.73 dBc mean and −41.23 dBc at worst (sample 1) at ff, and zt35 from 61.44 to 61.98 dBΩ at ss and from 59.35 to 59.88 dBΩ at ff. The worst THD sample is still 1.0 dB inside −39 dBc. The extracted core gained devices, so a sample of the same seed need not draw the same mismatch as in the table above.

Before attempts 20 to 24 the same run at ss gave a mean of −38.75 dBc, σ 0.80 dB and −36.68 dBc for sample 27. The spread at ss has nearly halved with the headroom, and the worst sample is 1.2 dB inside the −39 dBc that the design set itself.

After attempt 27 the same run on all five extracted blocks (``make mismatch`` of ecf4884) gave a mean of −43.51 dBc, σ 0.85 dB and −41.25 dBc for sample 31 at ss, and a mean of −41.24 dBc, σ 0.39 dB and −40.48 dBc for sample 17 at ff. zt35 spreads by σ 0.11 dB at both corners.

With the wires between blocks taken from the drawn channel (make mismatch of e451a00) it gave a mean of −43.60 dBc, σ 0.85 dB and −41.35 dBc for sample 31 at ss, and a mean of −41.18 dBc, σ 0.38 dB and −40.42 dBc for sample 17 at ff.

Power-down
----------

pd high opens both series switches and closes both shunt switches, through two NOR gates of sel and pd in input_select and an inverter after each for its shunt. out_switch enables its transmission gate from oe and not pd, so power-down releases the bus as oe low does. In the bias block a series switch opens the iref pin from the reference diode, a clamp holds the mirror gate line and, through XRN, vbn at vss, and three small PMOS pull vbp, vbpc and vbb to vdd. In tia_core a PMOS header on the native follower's drain (net fd, 400 µm until attempt 30 and 50 µm since, as the drain filter's resistor) cuts off the follower, and a 2 µm NMOS pulls tia_out, and through RF tia_in, to vss, so MCS stays off while RD holds its drain at vdd.

In power-down (powerdown bench, ``signoff run signoff/rx.toml``, extracted core) every node is driven. tia_in and tia_out sit within 20 µV of vss, the MCS drain and the filtered gates vbpf and vbbf at vdd, vbn and the mirror gate line below 1 µV, and the iref pin at vdd, where the chip's mirror runs out of compliance. Only the buffer's output buf is held by leakage, at 0.27 V at ff and 0.63 V at ss, between MBF in subthreshold and MBS off (diagnostic copy of the bench at 5.4 µs, schematic). No junction is forward-biased.

===========================================  =====  =====  =====  ======
Row, extracted core                          tt     ss     ff     Limit
===========================================  =====  =====  =====  ======
supply and iref current in power-down (µA)   0.057  0.059  0.067  ≤ 10
wake-up (µs)                                 2.95   3.20   2.70   ≤ 5
bus current in power-down (nA)               0.027  0.005  1.27   ≤ 1000
===========================================  =====  =====  =====  ======

The wake-up is set by the filter of vbpf, as estimated, and the bus level is always the later of the two figures. The 35 MHz transimpedance is back within 0.5 dB after 1.0 to 1.25 µs. The header's planted fault (its gate on vss in the netlist and in the drawing) draws 1073 to 1381 µA in power-down (faults check of the same run), because the follower then charges tia_out against the pull-down.

The added devices cost little in the active mode. On the schematic at ff, against the same runs without the mode, zt35 rose by 0.006 dB, f3db fell by 0.06 MHz, THD rose by 0.06 dB and the noise by 0.03 nA, and power fell by 0.01 mW (``signoff sim signoff/rx.toml BENCH --schematic`` on both trees). A short in place of the header takes back 0.03 dB of that THD and the 0.006 dB of zt35, and the out_switch NMOS gate on oe, as before, 0.02 dB of THD. Neither moves the noise, and both leave f3db 0.01 MHz lower than the full mode, so the NOR gates, the bias switches and the pull-down account for the 0.07 MHz of f3db and the 0.03 nA of noise. The isolation row improved from −82.3 to −98.6 dB at tt on the extracted core, because every switch gate now has a driver of its own. Before, the unselected element's shunt gate shared a node with the selected series switch's gate, whose Cgs carries the signal.

The first powerdown bench read 50 µA in power-down. The chip's mirror was fed from the channel's own supply source, so its reference branch was counted with the channel. The mirror now runs from a source of its own, and the bench counts only the channel's supply and the current into the iref pin. The header was first written with 10 µm fingers and drawn with 25 µm fingers, the height of the follower's row, and LVS matched them because it compares the total width. The netlist now gives the 16 fingers as drawn, so the schematic and the extracted core simulate the same device.

Model
-----

spurfree/model.py solves the closed loop from block runs of the same corner, which the model bench (spurfree/modelbench.py) makes through the corner's header and cells. benches/model/core.sp holds the extracted core with the bias block, the bus buffer, the output switch, the bus load and the channel's wire capacitors, and drives tia_in through 1 F, so the loop through RF still sets every DC level. One ac run with tia_in driven and one with a current into tia_out give the two-port, the loaded gain A and the buffer's gain, a current into the bus gives the buffer's output resistance, two .noise runs give the densities at tia_out and at the bus, and a 35 MHz transient at the drive that gives 1 Vpp on the bus gives the harmonics. benches/model/select.sp gives the switch's two-port with both of its sides at the level of tia_in. The bench then runs benches/ac.sp and benches/thd.sp unchanged for the transistors' zt35 and THD.

A is fitted from 10 MHz to 1 GHz with one zero and two poles, and the gate capacitance from the same range with the Miller part behind a pole of its own (36 MHz at tt). RF is taken at 1 kHz, where it is the resistor alone. The real part of the feedback admittance at 35 MHz reads 1.5 % lower, through the follower's capacitances, and that accounts for 0.11 dB of the −0.15 dB by which the model reads low at every corner. The fitted A accounts for 0.05 dB. With the follower's body on its source (attempt 21 of the THD table) the real part at 35 MHz reads 2.3 % lower (1109 against 1084 Ω at tt, model bench), and the model reads 0.24 to 0.25 dB low at every corner, with the estimate of the well junction in its core deck (``signoff run signoff/rx.toml``). The locked row allows 0.5 dB, so the model was left as it is.

The first draft of the noise model referred the amplifier's voltage noise through the whole node admittance at tia_in and gave 119 nA against the noise bench's 104 nA (tt, before the bias change). The amplifier's own noise moves the MCS drain by itself, so it drives no Miller current through Cgd, and the Miller part is now left out of that admittance. The model then gives 106.0, 98.1 and 123.4 nA against 106.2, 98.6 and 123.6 nA from the noise bench at tt, ss and ff.

The model's THD differs from the channel transient by +0.5, +1.7 and −1.6 dB at tt, ss and ff (model bench). Its harmonics are phasor sums of the core's, divided by 1 + T at their own frequency, and the buffer's, which nearly cancel or add depending on a few tens of degrees of phase. The model holds no term for the second harmonic that the loop feeds back and the core mixes into the third, and it scales each stage's harmonics with amplitude as a weak nonlinearity, so its amplitude sweep says nothing about clipping.

The series-switch fault gives MS0 one finger. The model then reads ron as 375 Ω and its f3db as 8.8 MHz, against 8.7 MHz from the ac bench at tt, and its zt35 still agrees with the transistors within 0.13 dB.

Drawn core
----------

layout/tia_core.py draws the core in 158.5 × 166.0 µm. Every transistor is a finger array of 25 µm fingers with shared diffusion and its own tap rows, because Magic's full rules want every diffusion within 15 µm of a tap contact, so the 50 µm fingers of the MOS capacitors are drawn as two rows. The six copies of MSF are one array of 24 fingers, and MLD1 and MLD2 are one array of 64. RF is one straight res_high_po body of 1.41 × 3.5 µm with a dummy on each side, and it extracts at l = 3.5 µm as drawn. The same resistor drawn alone gave 1083.97 Ω in ngspice both from its schematic instance and from its extracted netlist (op point at tt). The MIM has its top plate on the output. vss is the only substrate tie.

The first drawing put 500.9 fF of wiring on the MCS drain net. The drain plates of MCS and MLC were then limited to the top 4 µm of their fingers, which brought it to 435.4 fF (extracted netlist, 118.5 fF of it to the load's cascode node and 83.0 fF to the input). On the extracted core f3db falls from 80.8 to 75.1 MHz at ss and from 68.2 to 63.6 MHz at ss and 85 °C, and the loop's crossover at tt from 58 to 54 MHz. The worst nominal THD moves from −38.6 to −38.3 dBc, and the worst with mismatch from −37.7 to −37.3 dBc (``signoff run signoff/rx.toml``).

The plan expected the RF width slip to pass LVS and be caught by zt35 on the extracted core. LVS refuses it instead (``XRF is res_high_po W=1.41 L=3.5 in the schematic and W=0.69 L=3.5 in the layout``), because the kit names each res_high_po width as its own device, and ``signoff extract`` then writes no netlist. The fault is therefore entered in signoff/tia_core.toml as caught by LVS.

Drawn blocks
------------

input_select, bias, bus_buffer and out_switch are drawn by one gdstk script each in layout/, with the device, tap, via, resistor and MIM helpers of layout/parts.py that tia_core's script uses as well. tia_core's GDS came out identical, polygon for polygon, after those helpers moved. Each block is judged alone by ``signoff run signoff/BLOCK.toml``, which ends SIGNOFF PASS for every block: zero DRC errors in Magic's full rules and the kit's KLayout deck, an LVS match and a row of its own at tt, ss and ff on the extracted block.

============  =============  ==========  ===========================================  ======================  ============
Block         Size (µm)      Area (µm²)  Own row                                      tt, ss, ff              Limit
============  =============  ==========  ===========================================  ======================  ============
input_select  106.7 × 68.1   7,268       on-resistance of the selected series switch  6.12, 6.78, 6.34 Ω      ≤ 10 Ω
tia_core      158.5 × 166.0  26,321      phase margin of the core's loop              57.6, 58.9, 58.1°       ≥ 45°
bias          225.3 × 56.6   12,741      current that the vbp mirror sinks            106.4, 105.7, 107.4 µA  80 to 120 µA
bus_buffer    315.7 × 96.6   30,504      gain at 35 MHz into 3.2 pF                   0.950, 0.951, 0.947     ≥ 0.9
out_switch    73.5 × 65.3    4,801       on-resistance across the bus range           16.2, 19.4, 15.2 Ω      ≤ 40 Ω
============  =============  ==========  ===========================================  ======================  ============

The five blocks took 81,635 µm² without the wiring between them. After attempts 25 and 27 (Where THD is made), bus_buffer measures 312.7 × 92.3 µm (28,853 µm²) and tia_core 157.4 × 166.0 µm (26,128 µm²), and the five take 79,791 µm². The two series switches and the two shunt switches are mirror images about the tia_in plate, and the extraction gives ele0 and ele1 the same 95.7 fF to tia_in. The bias mirrors XMN0 to XMN3 share one row of 10 µm fingers at l = 1 µm with a dummy at each end, XMN1 centred on the reference, and XMP0 and XMP2 sit in one common-centroid row with dummies. XMP1, one finger of 4 µm, has no common unit with them and sits apart. MBS is one array of 240 parallel fingers. The bias block's own row holds vbp at vdd, because at vdd − 1.2 V the diode XMP0 conducts and takes part of the mirror's current away from the sense source (64.3 µA at tt on the schematic).

Every circuit fault in a drawn block is now one patch of the netlist and the drawing script together, rebuilt with make layout extract, and each patched block still matches in LVS (checked on a patched copy of each). The series switch of one finger also reads 524, 1477 and 482 Ω in input_select's own row at tt, ss and ff.

One run of ``signoff run signoff/rx.toml`` with all five blocks extracted was stopped before its end. Its ac, noise, isolation and power benches gave zt35 of 60.73, 61.68 and 59.58 dBΩ (0.04 dB below the channel with four schematic blocks), f3db of 95.1, 91.4 and 93.7 MHz, peaking of 0.92, 0.80 and 0.85 dB, noise of 106.4, 98.7 and 124.0 nA and 32.26 mW at tt. The isolation fell from −98.6 to −73.4 dB at tt, through the 95.7 fF of the drawn switches, still 33 dB inside its row. Each transient of the thd bench took more than 15 minutes, against about 2 minutes before, because extraction splits MBS, MBF and the switches into 600 devices of their own, each with its own mismatch draw, and the run shared the machine with a longer mismatch run. CI could not hold the whole channel extracted within its time, so signoff/rx.toml still simulates the four blocks from their schematics, and the item stands in the pending list.

Cause: Magic writes every finger as a device of its own, about 1,190 in the five blocks (MBS alone has 240 and MBF 200), and the channel's transient slows with the device count. Fix: ``make extract`` merges the parallel fingers of each extracted netlist (spurfree/merge.py) into one device per drain, gate, source, body, model and length, with w, ad, as, pd and ps summed and nf the finger count, and keeps every capacitor. Each finger is first turned so that its drain is the net the others call drain, because Magic writes neighbouring fingers in opposite directions. The kit's mismatch scales with the total width, so a merged device keeps the statistics of its fingers, which Magic's own ``ext2spice merge`` (``M=N``) does not. signoff/rx.toml now simulates the merged netlists of all five blocks. One thd transient at tt took 35 s (``signoff sim signoff/rx.toml thd --corner tt``) and gave −43.18 dBc, HD2 −44.39 dBc, HD3 −49.32 dBc and 1.003 Vpp, with −42.68 dBc the worst of its 8 mismatch samples. The CI script on a clean clone of 6ed5d97 took 7 min 52 s and ended SIGNOFF PASS for every configuration. Its rx table reads zt35 of 60.74, 61.69 and 59.59 dBΩ, f3db of 94.7, 91.0 and 93.3 MHz, peaking of 0.93, 0.81 and 0.85 dB, THD of −43.2, −41.0 and −40.9 dBc, noise of 109.1, 101.3 and 126.9 nA at tt, ss and ff, and 32.26 mW at tt, every row met on the extracted blocks.

A wiring slip in a drawn block keeps LVS matched, so it needs a channel row to catch it. The planted case drain_plate_over_vdd carries d, the MCS drain, up from its strap as a wide met3 plate over the vdd sheet and the MOS capacitors of tia_core. Its extraction gave d 651 fF to vdd against 12.7 fF, 248 fF to dl against 118.5 fF and 114 fF to vss against 87.1 fF, about 0.8 pF more in all. The drain pole falls, and at tt the phase margin fell from 56.5 to 48.5 degrees and the peaking rose from 0.93 to 2.03 dB, so the peaking row catches it (ac bench, ``signoff sim`` on a patched copy). A plate of half that area, over the vdd sheet alone, gave 1.53 dB, too close to the row to serve. On the core of attempt 27 the plate reaches further right, to the moved vdd strap: d has 815 fF to vdd against 13.3 fF and 1.23 pF more in all, and at tt the phase margin falls from 56.7 to 47.8 degrees and the peaking rises from 0.95 to 2.16 dB (the same run on a patched copy).

Where THD is made
-----------------

``make harmonics`` runs the thd bench and traces it (spurfree/trace.py). The bench writes tia_in, the MCS drain d, tia_out, buf and the bus from one coherent window of 14 periods, and an ac of the same nodes at 35, 70 and 105 MHz. A stage's own harmonic is the harmonic at its output less the one at its input carried through its linear gain at that frequency, as phasors in the frame of the output's fundamental. Each stage's fundamental ratio in the transient must agree with its ac gain within 0.5 dB and 5 degrees, or the trace fails. At every corner the largest difference was 0.11 dB and 0.3 degrees, in the MCS stage, which compresses most. The trace of the channel before attempt 25, with all five blocks extracted (``make harmonics`` at each corner):

=================================================  ======  ======  ======
Figure (dBc)                                       tt      ss      ff
=================================================  ======  ======  ======
HD2 at d                                           −46.56  −42.52  −47.51
HD2 at tia_out                                     −47.87  −44.05  −45.03
own HD2 of MCS in the loop                         −43.50  −40.05  −45.68
own HD2 of the native follower                     −54.91  −56.99  −52.24
own HD2 of the bus buffer                          −50.23  −50.52  −49.42
buffer's own HD2 against the carried (degrees)     5.9     24.8    −40.6
own HD2 of the output switch                       −58.12  −56.32  −63.97
HD2 at the bus                                     −44.39  −42.46  −41.72
HD3 at the bus                                     −49.32  −46.63  −48.42
THD at the bus                                     −43.18  −41.03  −40.88
=================================================  ======  ======  ======

The bus HD2 is set by the core's HD2 at tia_out and the buffer's own HD2, which arrives within 6 degrees of it at tt, so the two add to −43.0 dBc at buf. The output switch adds its own HD2 at 112 to 192 degrees from what it carries and takes part of it back out. MCS's own HD2 lies about 140 degrees from the HD2 carried from tia_in, because the loop feeds the output's harmonic back to the gate, and the follower's own HD2 is 8 to 14 dB below what it carries. HD3 passes from d to the bus nearly unchanged. A harmonic that reaches a node by another path, for example through the Cgs of MSF or of MBF, is counted as the own harmonic of the stage that ends there.

The review had found the model's HD2 of the buffer and output switch about 10 dB below this trace (design review, L24). That comparison held the model bench of the landed design, which still simulated bus_buffer and out_switch from their schematics, against a trace with all five blocks extracted. On the extracted blocks the model bench gives −53.44, −56.68 and −50.75 dBc, and the channel's own transient, traced from tia_out to the bus as one stage, gives −53.38, −56.73 and −50.61 dBc (``signoff sim signoff/rx.toml model`` at each corner). The model bench now makes that trace from the channel transient that it already runs, and the row model_buffer_hd2 holds the difference within 2 dB. The model's THD still differs from the transistors by 0.8, 2.2 and −1.4 dB, so the rest of the error lies in the core's own part.

Bus buffer output node
~~~~~~~~~~~~~~~~~~~~~~

The trace put the bus buffer's own HD2 at −50.2 to −49.4 dBc in place, against −54.7 dBc that its schematic gives at tt. A trial on a copy of the extracted netlists had taken 872 fF off buf and gained 0.8, 0.4 and 0.5 dB at tt, ss and ff. Attempt 25 redraws bus_buffer around a short output node: out runs on met1 alone, the source strips of MBF are combed into its tap row and the drain strips of MBS into a bar on that row, so no met2 plate of out lies over the other nets. The extraction gives out 675 fF of wiring against 1,457 fF, and the block shrinks from 315.7 × 96.6 to 312.7 × 92.3 µm (28,853 µm², was 30,504). Its own row reads a gain of 0.952, 0.954 and 0.950 into 3.2 pF (``signoff run signoff/bus_buffer.toml``), and the buffer's own HD2 in place falls to −52.0, −52.1 and −51.0 dBc.

The levers by measured worth
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each lever was first tried on a copy of the merged extractions of attempt 25, with the netlist and the schematic edited alike (``signoff sim benches/harmonics.toml harmonics ac noise power`` at tt, ss and ff on the copy), and its figure was stated before it was drawn. The figures are THD at the bus in dBc, and the changes are against attempt 25: −43.73, −41.27 and −41.27 dBc, noise 109.1, 101.3 and 126.9 nA, 32.26 mW at tt, peaking at most 0.94 dB. MSK, MLD and MCS are given as total width; the follower as its six copies together.

======================================================  ======  ======  ======  ===================================
Trial on a copy of the extracted netlists               tt      ss      ff      cost or reason not kept
======================================================  ======  ======  ======  ===================================
vbpc diode 6 µm (was 4)                                 −42.32  −37.86  −44.26  ff gains by cancellation, ss loses
vbpc diode 3 µm                                         −42.79  −39.45  −40.77
MLD 1.5 times wider, vbp diode 60 µm (lower V_DSAT)     −43.38  −40.55  −41.47  noise 114, 106 and 133 nA
follower 900 µm at 2.5 mA                               −43.95  −43.24  −40.18  peaking 1.08 dB at tt
follower 900 µm, vbpc diode 5 µm                        −45.18  −42.74  −41.49  peaking 0.97 dB
MSK 800 µm, MLD 1800 µm, MCS 1000 µm (0.5 mA moved)     −45.28  −42.57  −40.94  noise 105.6, 98.1, 122.8 nA; 32.02 mW
the same with the follower at 900 µm                    −45.41  −44.91  −39.68
the same with the vbpc diode at 5 µm                    −47.50  −43.20  −41.32  noise 106.1, 98.7, 123.2 nA; 31.79 mW
the same with MSK at 850 µm                             −47.17  −42.90  −41.59  32.19 mW
the same with the vbpc diode at 4.5 µm                  −46.41  −44.57  −40.29
MCS 1800 µm (attempt 26)                                −41.38  −44.77  −37.53  peaking 1.14, 0.98, 1.18 dB
MCS 1800 µm, MLC 475 µm at l 1 µm                       −49.07  −44.14  −42.82  MLC struck; cancellation at MLD
======================================================  ======  ======  ======  ===================================

Trials measured earlier on the same kind of copy: 219 fF less on the MCS drain +0.3, 0.0 and +0.3 dB, a third more MBS current +0.6, −0.5 and +0.6 dB for 3.3 mW, and 165 mV more supply at ss +2.6 dB. CF at 9 × 9 and 11 × 11 µm on the kept design moved THD by less than 0.2 dB at every corner (peaking 1.04 and 0.84 dB at tt). The current moved from the follower to MCS is the lever of most worth: MCS's own HD2 goes about as vout/(8·I·R), so 0.5 mA more lowers it, and the follower's own HD2 rises less at tt and ss. The vbpc diode and the follower's width move the drain's rest level and trade ss against ff, 1 to 2 dB a step. A wider MCS (attempt 26) lowers the input noise by 14 nA but raises HD2 at tt and ff by 3 to 4 dB and the peaking past 1.0 dB. The last trial gave the best figures of all, but it narrows MLC, which the review struck as a lever (design review, L22), and its gain at ff came from the HD2 of MLD at the edge of saturation cancelling the rest, a balance that a corner or a mismatch sample away turns into a sum. It was not built.

Attempts 25 to 27
~~~~~~~~~~~~~~~~~

Each attempt was drawn and extracted, and traced with ``make harmonics`` at each corner, or with the same bench on a copy of the extracted netlists where the table says so. HD2 at tia_out, the buffer's own HD2, HD3 at the bus and THD at the bus in dBc; noise in nA, power in mW at tt.

==========================================  ======================  ======================  ======================  ======================  =====  =====================
Attempt                                     HD2 at tia_out          buffer's own HD2        HD3 at the bus          THD at the bus          power  noise
==========================================  ======================  ======================  ======================  ======================  =====  =====================
before attempt 25                           −47.87, −44.05, −45.03  −50.23, −50.52, −49.42  −49.32, −46.63, −48.42  −43.18, −41.03, −40.88  32.26  109.1, 101.3, 126.9
25, bus buffer's out on met1                −47.78, −44.01, −45.04  −52.01, −52.11, −51.01  −49.17, −46.51, −48.29  −43.73, −41.27, −41.27  32.26  109.1, 101.3, 126.9
26, MCS 1800 µm (copy of 25's netlists)     −43.47, −48.67, −38.81  −51.68, −52.44, −50.82  −49.92, −48.84, −47.65  −41.38, −44.77, −37.53  32.49  94.8, 88.1, 110.0
27, 0.5 mA from follower to MCS, kept       −61.08, −46.32, −44.02  −51.98, −52.11, −50.96  −49.41, −47.67, −47.61  −47.62, −43.26, −41.36  31.79  106.2, 98.8, 123.3
==========================================  ======================  ======================  ======================  ======================  =====  =====================

Attempt 26 was drawn with MCS as two arrays of 900 µm and gave −41.07, −44.49 and −37.39 dBc with peaking of 1.13, 0.97 and 1.19 dB; its trace above is from the copy, which came within 0.3 dB of it. Attempt 27 is the eighth trial of the lever table drawn: MCS 1000 µm (40 fingers), MLD two halves of 900 µm, MSK 800 µm, so the follower runs at 2.0 mA and MCS at about 5 mA, the follower's six copies at 150 µm and the vbpc diode XMP1 at 5 µm. Its copy had given −47.50, −43.20 and −41.32 dBc, and drawn it gives −47.62, −43.26 and −41.36 dBc, peaking 0.95, 0.78 and 0.93 dB, a phase margin of 56.7, 58.5 and 56.6 degrees, zt35 of 60.79, 61.71 and 59.67 dBΩ and f3db of 84.2 MHz at tt and 85 °C and 76.4 MHz at ss and 85 °C (``signoff sim benches/harmonics.toml harmonics ac noise power`` at tt, ss and ff, extracted blocks). The wider follower no longer fits beside MLC with RD between them, so it moves right over MSK, and the header, the vdd strap and the pull-down follow it. tia_core now measures 157.4 × 166.0 µm (26,128 µm²) and its own row reads a phase margin of 57.6, 59.4 and 57.6 degrees (``signoff run signoff/tia_core.toml``).

The first redraw of attempt 27 failed LVS twice. The wider follower array, still aligned to the sink's left edge, overlapped MLC (``the ports out and vbpc are shorted; the ports out and vdd are shorted``). With the follower moved right, the header's vdd strap no longer reached the vdd sheet, which ended at XCC (``the device at (126.2, 46.29) reaches the rest of its net only through the well or substrate``). The follower now keeps RD's gap beside MLC, the vdd sheet reaches over the strap, and the strap is 5 µm wide instead of 8, so the pull-down still lands on the sink's drain plate. The planted case follower_header_on then no longer applied, because the header's comment beside it had changed, and its patch was written again against the new netlist and drawing.

The trace of attempt 27 shows why ff stays short. At tt and ss the follower's own HD2 lies 160 to 177 degrees from the HD2 that it carries from d, and HD2 at tia_out falls to −61.1 dBc at tt. At ff, MCS's own HD2 is down to −51.0 dBc and d's HD2 (−49.8 dBc) is mostly carried from tia_in, with the opposite sign, so the follower's own HD2 (−50.1 dBc) arrives 17 degrees from it and the two add to −44.0 dBc at tia_out. The buffer's own HD2 (−51.0 dBc) then lifts the bus to −42.5 dBc of HD2, and HD3 at −47.6 dBc would hold THD near −44 dBc even with no HD2 at all. Reaching −44 dBc at ff would need the follower's and the buffer's own HD2 each about 6 dB lower, which takes current that the power budget of the THD targets does not leave, or a change of topology that the specification does not allow. The targets of −44 dBc at ss and ff and the design's −42 dBc at ff stay in the pending list with these figures.

The model after attempt 27 reads −45.88, −39.91 and −44.93 dBc against the transistors' −47.62, −43.26 and −41.36 dBc (model bench, ``signoff sim signoff/rx.toml model`` at each corner), so thd_model misses −46 dBc at tt by 0.1 dB, and its error row reads 1.7, 3.4 and −3.6 dB against ±3 dB. The buffer's part still agrees within 0.3 dB of the trace (model_buffer_hd2). The error is the core's part. The model takes the core's harmonics open-loop and divides them by 1 + T at their own frequency. The crossover lies at 63 to 65 MHz, so at 70 MHz T is about 0.9 at −120 degrees and 1 + T is below 1 in magnitude: the loop does not reduce HD2 there, and the closed-loop HD2 is a difference of nearly equal phasors, which the model's fitted loop places within a few degrees but not within the 1 dB that such a difference needs. The row is a stretch row of the project's own and gates nothing. It stays printed as missed.

Channel drawn as one cell
-------------------------

layout/rx_channel.py places the five blocks in 598.6 × 244.0 µm. tia_core is turned upside down at the lower left, so its input column and feedback pair face input_select, which sits above it with its tia_in pad over that column. bus_buffer is turned upside down beside the core, with its input at the top, and bias above it is mirrored so its outputs face the core. The vertical runs between the core and the other blocks share a 10 µm channel on met3, and their crossings go on met4. The column bus and vss run on met4 and vdd on met5 from the bottom edge to the top edge, and met5 straps feed the blocks from the rails across the bus.

With the drain filter of attempt 30, tia_core is 243.9 µm tall and input_select no longer fits above it. The first extraction of the channel with the taller core failed LVS (``the ports vdd and vss are shorted``), because the core's vdd strap was placed from the buffer's vdd sheet and landed on the filter capacitor's vss plates. input_select now sits above bias, placed from the core's height as read from its GDS, and tia_in runs about 138 µm on met3 from the feedback capacitor's plate along the core's top edge and across to input_select's pad, with no other net of the signal path beside it (11.9 fF to vss in the channel's extraction). The core's vdd and vss straps and sel take the lowest free band on their sheet or rail. The cell is 598.6 × 250.0 µm, and its pins are in the README.

``signoff run signoff/rx_channel.toml`` first failed because a configuration of kind analog needs a row of its own, and signoff's extraction of the channel then refused to run while the configuration named a merged netlist that did not exist yet. The row drawn_zt35 simulates the channel's flat extraction with its fingers merged (benches/drawn/rx_channel.sp), and make extracts the channel with ``-D merged=``, which takes the merged netlist out of the configuration for that one command. The LVS schematic is circuits/rx_channel.spice without its capacitors, which make writes into build/lvs/, because signoff's LVS fails on ideal elements.

Two planted faults of the blocks, drain_plate_over_vdd and mbs_one_finger, short to the channel's wiring over their block when the channel is extracted (``the ports pd and vdd are shorted`` and ``the ports bus and vss are shorted`` on patched copies). Their configuration, signoff/rx.toml, simulates the blocks' own extractions, so the channel is extracted by a make target of its own, which the faults' ``make layout extract`` does not run. Each fault is still caught by its row on the blocks.

spurfree/wires.py takes the channel's flat extraction, subtracts the capacitances of each block's own extraction with its nets renamed as the channel names them, and writes what is left into the wire section of circuits/rx_channel.spice (``make wires``). Couplings between the channel's own nets stay as they are, a channel net's coupling to a net inside a block goes to vss, and 2.05 fF between nets inside blocks, from vss to nets inside blocks and in couplings under 0.1 fF is left out. The drawn wires are far lighter than the estimates they replace:

========  ==========  ==============================  ==========
Net       Estimate    Extracted, to the supplies      In all
========  ==========  ==============================  ==========
tia_in    60 fF       3.9 fF                          5.5 fF
tia_out   60 fF       15.2 fF                         33.1 fF
buf       120 fF      4.1 fF                          5.0 fF
vbp       40 fF       10.3 fF                         23.7 fF
vbb       40 fF       28.1 fF                         32.0 fF
bus       none        56.7 fF                         59.1 fF
========  ==========  ==============================  ==========

tia_in couples to the bus and to buf by less than 0.1 fF, and to tia_out by 0.14 fF. The rx table's benches at tt, ss and ff (``signoff sim signoff/rx.toml ac thd isolation``) moved as follows when the estimates gave way to the extracted wires:

=====================  ============================  ============================
Figure                 estimates (tt, ss, ff)        extracted wires (tt, ss, ff)
=====================  ============================  ============================
zt35 (dBΩ)             60.787, 61.712, 59.669        60.789, 61.714, 59.670
f3db (MHz)             93.71, 89.71, 92.75           93.71, 89.73, 92.74
peaking (dB)           0.946, 0.778, 0.930           0.949, 0.782, 0.932
THD (dBc)              −47.62, −43.26, −41.36        −47.59, −43.36, −41.30
isolation (dB)         −73.41, −73.28, −73.66        −73.37, −73.25, −73.62
=====================  ============================  ============================

No figure moved by more than 0.1 dB, because the estimates had been placed on nets that the blocks' own extractions already load with hundreds of femtofarads.

The model bench had read the estimates by their names (cw_tia_in and four more) as parameters of its core deck, so the first CI run with the extracted wires failed: ngspice stopped on the undefined parameters, the model rows gave no value and the fault series_switch_model could catch nothing. The bench now takes every capacitor of the wire section and puts it into the core deck on that deck's own nets (tia_in as in, tia_out as out, a net the deck leaves out as vss).

``make harmonics`` run at three corners at once once drew and extracted the blocks three times in parallel, and two of the runs stopped on signoff's lock of the extraction folder. ``make extract``, run by hand after a redraw, had not touched the stamp that the other targets depend on. It now does.

The first abstract (``make abstract``) gave each pin only the piece of metal under its label, because Magic takes a text label's pin from the tile under it: the bus pin ran from 91.1 to 244 µm and the vss pin from 98.6 to 143.8 µm, where the met5 straps' via stacks split the rails. The channel's ports are now drawn as pin shapes (datatype 16) with their labels, which Magic reads as ports of that area, so the pins of bus, vss and vdd run from the bottom edge to the top edge and those of ele0 and ele1 cover their pads. Magic reads a label on a pin shape as a port already, and ``port make`` over the pin's whole area then refused it (``Exactly one label may be present under the cursor box``). The abstract script gives such a port its number in the subcircuit's order instead of making it again. signoff's lef check passes either way.

The channel among its neighbours
--------------------------------

A chip arrays the channel by the hundred, with a time-gain stage and a column ADC on the same 3.3 V supply and ground, so the channel's rejection of supply ripple, its ground rule, its supply current at full swing and its recovery from overload are figures of its own. The supply bench (benches/supply.sp) puts 1 V of AC on vdd, which sits on the channel's own vss, with every signal source at zero, and prints the gain from vdd to the bus. ``make supply`` splits the same figure into the share of each device group, on copies of the merged extractions in which each group's vdd terminals are moved to a port of their own, and fails unless the shares add up to the whole within 0.1 dB.

Supply rejection
~~~~~~~~~~~~~~~~

Before any change (attempt 27 with the drawn channel's wires, ``make supply`` at each corner) the gain from vdd to the bus was:

==========================  ====================  ====================  ====================
Group, dB and degrees       tt                    ss                    ff
==========================  ====================  ====================  ====================
input_select, 35 MHz        −12.5 at −138         −11.7 at −140         −13.5 at −140
RD, 35 MHz                  −13.6 at 48           −14.0 at 47           −12.7 at 47
the pair, 35 MHz            −28.7                 −23.7                 −29.7
load, 35 MHz                −14.3 at 5            −13.6 at 5            −15.0 at 4
follower header, 35 MHz     −25.9 at 139          −25.6 at 138          −25.7 at 137
bias, 35 MHz                −13.8 at 140          −13.3 at 140          −14.3 at 137
bus buffer, 35 MHz          −31.2                 −30.8                 −31.2
whole, 35 MHz               −15.0                 −15.3                 −13.7
whole, 52.5 MHz             −8.0                  −8.0                  −7.4
==========================  ====================  ====================  ====================

The input_select and RD pair cancels itself to −24 to −30 dB, as the design review found (L26), so the whole figure is the rest. Two mechanisms make it, and they are 90 degrees apart at the bus:

- a current into the MCS drain in phase with the ripple. The load's gate vbpf follows vdd within 0.47 % at 35 MHz and its drain dl within 7 %, because the cascode gate vbpc, held to vdd by XCC, is pulled 6 % towards the quiet drain by MLC's Cgd. With MLD's gm of 21.9 mS and g_ds of 1.47 mS at tt (operating point of the supply bench) that is about 100 µA/V each, which the drain refers to the input as RD's own 320 µA/V is referred. It makes about 0.15 of the 0.18 V/V at the bus;
- a current into the drain through its capacitance to nodes that follow vdd, which the drain refers to the input by 2π f · Ct / gm, so it grows with f². From the merged extraction the drain's wiring puts 89.8 fF on the follower's drain fd, 118.6 fF on dl, 34.4 fF on vbpc and 13.3 fF on vdd. The devices add MSF's Cgd to fd, MLC's Cgd to vbpc and MLC's drain junction in its n-well on vdd, about 0.33, 0.18 and 0.20 pF from the kit's parameters (design review, L27). Alone they would give about −19.7 dB at 35 MHz and −12.7 dB at 52.5 MHz.

psr35 was therefore expected to stay near −17 dB with the capacitance removed alone, and the in-phase part had to go first. The levers were tried on copies of the extracted netlists before any was built (supply bench and thd bench at tt, ss and ff):

=================================================  ======================  ======================  ========================
Lever (copy of the extracted netlists)             psr35 (dB)              psr_band (dB)           THD (dBc)
=================================================  ======================  ======================  ========================
none                                               −15.0, −15.3, −13.7     −8.0, −8.0, −7.4        −47.6, −43.4, −41.3
vbpc held to vdd, XCC four times wider             −16.8, −17.0, −15.3     −8.6, −8.5, −8.1        −44.9, −46.1, −39.0
vbpf held to vdd, XCFL twice as wide               −15.8, −15.9, −14.4     −8.2, −8.1, −7.6        −47.0, −44.0, −40.7
vbbf held ideally to vdd                           −14.7, −14.8, −13.5     −7.8, −7.8, −7.3        −48.3, −44.2, −41.2
the drain's wiring to fd, vbpc and vdd removed     −16.2, −16.7, −14.6     −9.4, −9.4, −8.6
fd held ideally to vss                             −16.8 at tt             −10.5 at tt
header 20 µm and 40 pF on fd                       −16.1, −16.7, −14.3     −10.0, −10.3, −9.0      −46.3, −38.5, −41.6
0.6 pF ideal capacitor from vdd to tia_in          −18.7, −17.5, −18.4     −9.6, −9.1, −9.6        −47.6, −43.3, −41.3
=================================================  ======================  ======================  ========================

Holding vbpc harder costs 2.3 to 2.7 dB of THD at tt and ff, because MLC's Cgd lets vbpc follow the drain's signal a little, and the load current that this moves cancels part of the drain's HD2 there. Holding vbpf costs 0.6 dB at tt and ff for the same reason. The bus source's gate made the figure worse, because the buffer's share partly cancels the rest. A header of 20 µm drops 0.4 V and costs 4.8 dB of THD at ss. A capacitor from vdd onto tia_in takes out the in-phase part as the series switches' gates take out RD's, at no cost in THD and about 1 nA of noise, and it leaves the capacitive part.

Attempts 28 to 30
~~~~~~~~~~~~~~~~~

Each attempt was stated from the copy before the next was added, and traced with ``make supply``'s split on the copy (pair and whole at 35 and 52.5 MHz, dB):

=============================================================  ======================  ======================  ======================  ======================
Attempt                                                        pair, 35 MHz            whole, 35 MHz           pair, 52.5 MHz          whole, 52.5 MHz
=============================================================  ======================  ======================  ======================  ======================
28, supply balance capacitor XCBL (PMOS, gate on in, 60 µm)    −29.0, −24.0, −29.1     −18.5, −17.1, −18.8     −21.5, −19.2, −20.6     −9.6, −9.0, −9.7
29, and MLC in an n-well of its own on dl                      −28.8, −23.9, −29.7     −20.1, −18.5, −20.1     −21.7, −19.2, −21.0     −11.0, −10.5, −11.0
30, and the follower's drain filter (header 40 µm, 30 pF)      −28.8, −23.9, −29.6     −24.0, −22.3, −21.6     −21.7, −19.3, −21.0     −14.5, −14.1, −13.6
=============================================================  ======================  ======================  ======================  ======================

XCBL is a PMOS capacitor with its gate on tia_in and its well on vdd. A MIM capacitor of the same value (18 × 18 µm) gave −24.1, −21.2 and −20.2 dB in attempt 30's copy, because its capacitance follows the cap corner, high at ss and low at ff, where the balance wants it lower at ss and higher at ff. The MOS capacitor's oxide follows the process corner, as the series switches' gates do, and gave the most even figure of the sizes tried (44, 52 and 60 µm). MLC's own n-well moves its drain junction from vdd onto dl and costs 0.15 dB of zt35. The drain filter is the header itself, narrowed from 400 to 40 µm (about 100 Ω, 0.2 V of the follower's 2 V of V_DS at 2 mA), with 30 pF of NMOS capacitance from fd to vss, which takes the supply on fd down 3.5 dB at 35 MHz and 6 dB at 52.5 MHz. Without XCBL, attempt 30's copy gave −15.5, −16.2 and −13.7 dB, so each lever holds only with the others, and the planted fault supply_balance_left_out leaves XCBL out of the netlist and the drawing together.

Attempt 30 was drawn: tia_core grows to 157.4 × 243.9 µm (38,379 µm²), with the drain filter as a row of its own across the core and XCBL beside CF, and the channel is redrawn around it in 598.6 × 250.0 µm, with input_select above bias (Channel drawn as one cell). Every row of the specification keeps its margin, psr35 is met at every corner and the planted fault supply_balance_left_out is caught by it (faults check of the same run):

=============================================  ======================  ==============================
Figure (signoff run of signoff/rx.toml)        attempt 27              attempt 30, drawn (tt, ss, ff)
=============================================  ======================  ==============================
psr35, supply to bus at 35 MHz (dB)            −15.0, −15.3, −13.7     −24.6, −22.2, −22.7
psr_band, worst of 17.5 to 52.5 MHz (dB)       −8.0, −8.0, −7.4        −15.3, −14.7, −14.4
input-referred at 35 MHz (dB(A/V))             −75.8 at tt             −85.2, −83.7, −82.3
the pair at 35 MHz (dB, make supply)           −28.7, −23.7, −29.7     −28.8, −23.9, −29.6
THD (dBc)                                      −47.6, −43.4, −41.3     −47.9, −43.1, −41.3
noise (nA)                                     106, 99, 123            107.3, 99.8, 124.7
peaking (dB)                                   0.95, 0.78, 0.93        0.69, 0.53, 0.68
f3db (MHz)                                     93.7, 89.7, 92.8        94.5, 90.6, 93.1
zt35 (dBΩ)                                     60.79, 61.71, 59.67     60.65, 61.56, 59.54
power at tt (mW)                               31.8                    32.13
=============================================  ======================  ==============================

The header was first drawn at 40 µm, as in the copy. Drawn, THD at ss fell from −43.36 to −43.05 dBc, 0.31 dB, one hundredth over the 0.3 dB that the supply levers may cost, because the header's 0.2 V comes off the follower's V_DS at the top of the swing. At 50 µm (about 80 Ω, 0.16 V) THD at ss is −43.13 dBc, and psr35 gives up 0.5 to 0.7 dB. The filter then takes the supply on fd down 2.5 dB at 35 MHz and 4.7 dB at 52.5 MHz (supply bench with fd printed, tt). tia_core's own row reads a phase margin of 59.7, 61.6 and 59.6 degrees (``signoff run signoff/tia_core.toml``). After attempt 30 the trace at 35 MHz is (``make supply``, tt, ss, ff):

==========================  ====================  ====================  ====================
Group, dB and degrees       tt                    ss                    ff
==========================  ====================  ====================  ====================
input_select                −12.7 at −138         −11.9 at −140         −13.7 at −140
RD                          −13.7 at 48           −14.2 at 47           −12.8 at 47
the pair                    −28.8                 −23.9                 −29.6
load                        −13.2 at 0            −12.6 at 0            −13.8 at −2
follower header             −28.7 at 92           −28.6 at 89           −28.8 at 89
balance capacitor           −15.9 at −125         −15.1 at −126         −16.9 at −126
bias                        −13.6 at 140          −13.1 at 140          −14.1 at 137
bus buffer                  −31.2                 −30.8                 −31.3
whole, 35 MHz               −24.6                 −22.2                 −22.7
whole, 52.5 MHz             −15.3                 −14.7                 −14.4
==========================  ====================  ====================  ====================

psr_band stays out of reach. At 52.5 MHz the input_select and RD pair alone leaves −21.7, −19.3 and −21.0 dB, at the limit by itself, because the switch gate's coupling into tia_in and RD's current into the drain part as the loop gain falls, and the drain's capacitance to vdd-referenced nodes, whose share grows with f², is still about 0.6 pF (MSF's Cgd now sees the filtered fd). Meeting −20 dB over the band would need the pair rebalanced, which the pair's own stability over corners does not allow, and less of MLC's Cgd and junction on the drain, which L22 rules out. With the rest brought down, the pair's residual at ss is no longer 10 dB below it (−23.9 against −22.2 dB), where it was 8.4 dB below before attempt 28. Both stay in signoff/pending.

The supply bench's first drafts stopped in ngspice: a one-point ``ac lin 1`` gives scalars, which ``vdb(bus)[0]`` cannot index, and a measure made in one analysis is gone from the plot of the next. The bench now reads single frequencies with ``meas ... find ... at=`` on a three-point sweep and carries the 35 MHz figure across plots as a variable. The grid maximum of the band also left out its edges, so psr_band is the largest of that maximum and the figures at 17.5 and 52.5 MHz. ``make supply`` first stopped at its whole-channel run once psr_band was a missed row, because ``signoff sim`` then exits 1; it now goes on only when that run wrote its log, and the table fails on any figure the log lacks. One ``signoff run`` of attempt 30 failed crosstalk_disabled at −56.1 dB, because the redrawn output switch had been merged without ``make extract``, so the old switch's extraction was simulated; extracted again, it reads −67.1 dB at worst.

Supply current at full swing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The thd bench prints the 35 MHz parts of the channel's current in vdd and vss at 1 Vpp. Before attempt 30 they were 0.24, 0.37 and 0.18 mA peak to peak in vdd and 1.61, 1.64 and 1.62 mA in vss at tt, ss and ff (thd bench, extracted blocks). The design review had estimated about 0.67 mA in vdd from the follower's feedback current (L28). The follower's drain does carry about 1.33 mA per volt at the bus, but it reached vdd through the 400 µm header nearly opposite to the bus buffer's own vdd current, which MBS's output conductance and drain junction draw against buf's swing (0.99 mA per volt in attempt 30, signal run on the split copies), so little was left. vss carries the element's current, which the channel returns through MCS and the sink, and the bus current.

The drain filter sends part of the follower's drain current through its 30 pF to vss and shifts the rest by about 38 degrees, so the cancellation in vdd no longer holds. Attempt 30 gives 1.22, 1.28 and 1.25 mA peak to peak in vdd and 2.58, 2.56 and 2.70 mA in vss at tt, ss and ff (signoff run of signoff/rx.toml). For an array this is the figure that sizes the rails: one hundred channels receiving one echo put about 0.13 A peak to peak on vdd, which through 0.1 Ω is 13 mV peak to peak and, at the new psr35, about 1 mV peak to peak on every bus, against about 0.4 mV before attempt 30. Ripple from neighbours that are not receiving, which the supply rows judge, is rejected 7 to 10 dB better.

Ground
~~~~~~

The supply bench also moves the channel's vss by 1 V of AC against the elements' return, with vdd riding on vss, and reads the bus against vss. vss is MCS's source and the reference of the whole signal path, so the element's 45 pF turns the ground's movement into input current: +20.5, +21.5 and +19.4 dB at 35 MHz at tt, ss and ff (supply bench, signoff run). With the elements returned to the channel's vss the same movement gives −33.6, −34.4 and −32.8 dB. The elements' return must therefore be the channel's own vss, joined to it at the channel.

Overload
~~~~~~~~

The overload bench (benches/overload.sp) enters a five-period 35 MHz burst at ten times full-scale current (full scale gives 1 Vpp at the bus) across the element, starting and ending at zero crossings, after 1.2 µs for the bias filters to settle. The bus is back within 10 mV of its resting level 28.6, 30.9 and 27.4 ns after the burst at tt, ss and ff (row overload_ns, at most 100 ns), with tia_in between 0.87 and 1.77 V and the bus between 1.13 V and the supply during the burst. The last millivolt takes 398 to 529 ns: a step of about 1 mV is left on the bus and decays with the time constants of the bias filters, and the drain filter's 30 pF lengthens it (291, 38.5 and 422 ns before attempt 30).

The first bench set the burst's delays with ``alter``, which rounds them to six digits (1.34286e-06), and left a 35 MHz residue of about ±1 mV on the bus after the burst. The delays are now parameters of the deck, and only the gain is altered.

Two channels on one bus
~~~~~~~~~~~~~~~~~~~~~~~

The crosstalk bench (benches/crosstalk.sp) puts two channels on one bus, one enabled and one with oe low whose element is driven, and compares the disabled channel's signal at the bus with the enabled one's for the same input. Its first run read −56.5, −56.7 and −56.0 dB at tt, ss and ff against −60 dB. The disabled channel's buffer still swings its output a at full scale, and the drawn output switch held 168 fF between a and the bus (merged extraction), from the interleaved drain and source metal of its finger arrays, which into the enabled channel's output resistance of about 40 Ω gives −56.5 dB. The switch is redrawn with both devices' drains combed into bars beyond the diffusion, the bus joined round the left end on met3, and a vss shield on met3 over a where the channel's bus passes over the block. a to bus is now 46.2 fF, mostly between the local interconnect strips inside XMTP, and the row reads −67.5, −67.7 and −67.1 dB (signoff run). The on-resistance row (16.25, 19.37 and 15.18 Ω) and THD did not move.

Corners and crossings
---------------------

The crossings were run with ``make crossings`` (benches/crossings.toml), first on the schematic of attempt 12 and then with the extracted core, which took ac and thd. Each is a corner of its own, with the resistors and capacitors at the corner's own setting unless the name says otherwise. The phase margin is that of the loop in the ac bench.

=====================================  ========  =========  =========  ====  ======  ========  =========
Crossing, schematic                    zt35      f3db       peaking    A0    PM      THD       noise
                                       (dBΩ)     (MHz)      (dB)             (°)     (dBc)     (nA)
=====================================  ========  =========  =========  ====  ======  ========  =========
ss, 3.135 V, 85 °C                     61.64     68.2       0.24       38.0  61.6    −38.9     126.1
ff, 3.465 V, 0 °C                      59.13     97.0       0.44       38.8  57.9    −42.0     97.2
ff, 3.135 V, 85 °C                     59.16     78.6       0.08       31.2  62.3    −40.5     125.4
sf, 3.135 V, 85 °C                     60.59     74.5       0.22       34.8  61.1    −38.8     124.3
fs, 3.465 V, 0 °C                      60.56     88.7       0.53       43.4  57.5    −45.3     98.1
ss, 3.135 V, 85 °C, passives low       59.03     77.4       0.06       30.3  62.9    −38.2     126.8
ff, 3.465 V, 0 °C, passives high       61.77     83.8       0.54       48.6  57.7    −40.9     96.8
=====================================  ========  =========  =========  ====  ======  ========  =========

The function bench held at every crossing on the schematic, with both selections within 0.03 dB of the zt35 above and at most 28.5 nA into the bus with oe low (sf at 85 °C).

=====================================  ========  =========  =========  ====  ======  ========
Crossing, extracted core               zt35      f3db       peaking    A0    PM      THD
                                       (dBΩ)     (MHz)      (dB)             (°)     (dBc)
=====================================  ========  =========  =========  ====  ======  ========
ss, 3.135 V, 85 °C                     61.58     63.6       0.17       38.0  61.9    −38.6
ff, 3.465 V, 0 °C                      59.22     89.9       0.41       38.8  57.6    −40.8
ff, 3.135 V, 85 °C                     59.22     73.3       0.06       31.2  61.8    −40.2
sf, 3.135 V, 85 °C                     60.62     69.3       0.19       34.8  60.9    −38.9
fs, 3.465 V, 0 °C                      60.59     82.5       0.43       43.4  58.0    −43.6
ss, 3.135 V, 85 °C, passives low       59.04     72.6       0.01       30.2  62.8    −37.9
ff, 3.465 V, 0 °C, passives high       61.82     77.2       0.48       48.6  57.7    −40.1
=====================================  ========  =========  =========  ====  ======  ========

Every row holds at every crossing. ss at 85 °C has the least bandwidth, 63.6 MHz on the extracted core, so it is held in CI by the row f3db_ss_hot. The least THD is at ss, 85 °C with the passives low (−37.9 dBc).

After the bias mirrors moved to the reference diode, ``make crossings`` ran all four benches on the extracted core (benches/crossings.toml includes signoff/rx.toml).

=====================================  ========  =========  =========  ====  ======  ========  =========
Crossing, extracted core, new bias     zt35      f3db       peaking    A0    PM      THD       noise
                                       (dBΩ)     (MHz)      (dB)             (°)     (dBc)     (nA)
=====================================  ========  =========  =========  ====  ======  ========  =========
ss, 3.135 V, 85 °C                     61.41     65.4       0.30       38.0  63.7    −38.9     125.9
ff, 3.465 V, 0 °C                      59.02     92.8       0.64       38.8  59.2    −42.5     97.2
ff, 3.135 V, 85 °C                     59.05     75.9       0.29       31.2  63.3    −40.9     125.4
sf, 3.135 V, 85 °C                     60.45     71.4       0.37       34.8  62.5    −39.5     124.2
fs, 3.465 V, 0 °C                      60.38     84.9       0.61       43.4  59.7    −45.6     98.0
ss, 3.135 V, 85 °C, passives low       58.89     75.0       0.22       30.2  64.1    −38.3     126.7
ff, 3.465 V, 0 °C, passives high       61.58     79.5       0.62       48.6  59.9    −41.7     96.6
=====================================  ========  =========  =========  ====  ======  ========  =========

Every row holds again. The function bench gave both selections within 0.05 dB of the zt35 above and at most 28.5 nA into the bus with oe low (sf at 85 °C). The least bandwidth is still at ss and 85 °C, 65.4 MHz, and the least THD at ss, 85 °C with the passives low (−38.3 dBc).

After attempts 20 to 24 (follower in its isolated p-well, vbn and vbbf held, switched well of the output switch), ``make crossings`` ran all four benches again on the extracted core.

=====================================  ========  =========  =========  ====  ======  ========  =========
Crossing, extracted core, attempt 24   zt35      f3db       peaking    A0    PM      THD       noise
                                       (dBΩ)     (MHz)      (dB)             (°)     (dBc)     (nA)
=====================================  ========  =========  =========  ====  ======  ========  =========
ss, 3.135 V, 85 °C                     61.93     77.3       0.56       44.0  60.5    −41.0     125.8
ff, 3.465 V, 0 °C                      59.32     109.8      1.07       45.0  55.4    −43.9     96.9
ff, 3.135 V, 85 °C                     59.51     89.8       0.64       36.2  59.3    −42.5     125.3
sf, 3.135 V, 85 °C                     60.91     84.5       0.71       40.4  58.8    −41.6     124.1
fs, 3.465 V, 0 °C                      60.69     100.5      0.98       50.3  56.2    −45.5     97.6
ss, 3.135 V, 85 °C, passives low       59.33     88.5       0.53       35.1  60.3    −40.8     126.5
ff, 3.465 V, 0 °C, passives high       61.90     94.3       0.94       56.3  56.8    −43.2     96.4
=====================================  ========  =========  =========  ====  ======  ========  =========

Every row holds. The function bench gave both selections within 0.05 dB of the zt35 above and at most 9.7 nA into the bus with oe low (sf at 85 °C). The least bandwidth is still at ss and 85 °C (77.3 MHz), the least THD is at ss, 85 °C with the passives low (−40.8 dBc), and the highest peaking, 1.07 dB at ff and 0 °C, leaves 0.43 dB to the row. zt35 reaches 61.93 dBΩ at ss and 85 °C, 0.57 dB inside its limit.

With all five blocks extracted and their fingers merged, ``make crossings`` ran the four benches once more (14 min 26 s on one core).

=====================================  ========  =========  =========  ====  ======  ========  =========
Crossing, all five blocks extracted    zt35      f3db       peaking    A0    PM      THD       noise
                                       (dBΩ)     (MHz)      (dB)             (°)     (dBc)     (nA)
=====================================  ========  =========  =========  ====  ======  ========  =========
ss, 3.135 V, 85 °C                     61.91     77.3       0.59       44.0  59.9    −40.8     129.1
ff, 3.465 V, 0 °C                      59.29     109.7      1.10       45.0  54.9    −42.9     99.9
ff, 3.135 V, 85 °C                     59.48     89.8       0.66       36.2  58.8    −41.7     128.7
sf, 3.135 V, 85 °C                     60.89     84.5       0.73       40.4  58.3    −40.7     127.5
fs, 3.465 V, 0 °C                      60.66     100.3      1.02       50.3  55.7    −44.3     100.7
ss, 3.135 V, 85 °C, passives low       59.31     88.4       0.55       35.1  59.8    −40.3     129.9
ff, 3.465 V, 0 °C, passives high       61.88     94.2       0.98       56.3  56.2    −42.2     99.5
=====================================  ========  =========  =========  ====  ======  ========  =========

Every row holds. Against the table above, where only the core was extracted, the drawn switches, bias and buffer cost 0.2 to 1.2 dB of THD, add 3.0 to 3.4 nA of noise and take 0.5 to 0.6 degrees of phase margin. The function bench gave both selections within 0.1 dB of the zt35 above and at most 10.8 nA into the bus with oe low (sf at 85 °C). The least bandwidth is still at ss and 85 °C (77.3 MHz), the least THD is at ss, 85 °C with the passives low (−40.3 dBc), and the highest peaking, 1.10 dB at ff and 0 °C, leaves 0.40 dB to the row. zt35 reaches 61.91 dBΩ at ss and 85 °C, 0.59 dB inside its limit.

After attempt 27, ``make crossings`` ran the four benches on the five extracted blocks once more (13 min 30 s).

=====================================  ========  =========  =========  ====  ======  ========  =========
Crossing, attempt 27                   zt35      f3db       peaking    A0    PM      THD       noise
                                       (dBΩ)     (MHz)      (dB)             (°)     (dBc)     (nA)
=====================================  ========  =========  =========  ====  ======  ========  =========
ss, 3.135 V, 85 °C                     61.93     76.4       0.58       45.9  60.5    −45.2     125.4
ff, 3.465 V, 0 °C                      59.35     108.7      1.16       47.7  54.7    −45.8     97.4
ff, 3.135 V, 85 °C                     59.56     89.4       0.73       38.2  58.6    −44.8     124.9
sf, 3.135 V, 85 °C                     60.93     83.7       0.74       42.3  58.6    −42.2     123.8
fs, 3.465 V, 0 °C                      60.72     99.1       1.04       53.2  55.8    −49.0     98.2
ss, 3.135 V, 85 °C, passives low       59.39     88.3       0.61       37.0  59.5    −45.1     126.0
ff, 3.465 V, 0 °C, passives high       61.92     92.7       0.96       59.3  56.7    −45.1     97.0
=====================================  ========  =========  =========  ====  ======  ========  =========

Every row holds, and THD is better than −42 dBc at every crossing. The least THD is at sf and 85 °C (−42.2 dBc), the least bandwidth at ss and 85 °C (76.4 MHz), and the highest peaking, 1.16 dB at ff and 0 °C, leaves 0.34 dB to the row. The function bench gave both selections within 0.1 dB of each other and at most 10.8 nA into the bus with oe low (sf at 85 °C).

After attempt 30 the crossings were run again on the five extracted blocks (``make crossings``, and ``signoff sim benches/crossings.toml BENCH --corner C`` for the supply, overload and crosstalk benches):

=====================================  =======  =========  ====  ======  ========  =========  =========  ==========  ===========
Crossing, extracted blocks             f3db     peaking    A0    PM      THD       noise      psr35      overload    crosstalk
                                       (MHz)    (dB)             (°)     (dBc)     (nA)       (dB)       (ns)        (dB)
=====================================  =======  =========  ====  ======  ========  =========  =========  ==========  ===========
ss, 3.135 V, 85 °C                     76.9     0.37       47.0  62.5    −44.2     126.6      −21.4      30.2        −66.1
ff, 3.465 V, 0 °C                      109.5    0.89       48.5  56.5    −46.3     98.6       −27.8      24.2        −68.4
ff, 3.135 V, 85 °C                     89.5     0.49       38.9  60.6    −44.5     126.3      −21.2      31.6        −66.7
sf, 3.135 V, 85 °C                     84.4     0.49       43.2  60.8    −41.8     125.0      −21.7      32.1        −66.1
fs, 3.465 V, 0 °C                      99.8     0.80       54.2  57.6    −49.9     99.3       −23.8      26.9        −68.3
ss, 3.135 V, 85 °C, passives low       88.9     0.39       37.8  61.7    −44.0     127.3      −20.8      33.5        −66.1
ff, 3.465 V, 0 °C, passives high       93.1     0.71       60.4  58.6    −45.5     98.2       −19.3      26.3        −68.4
=====================================  =======  =========  ====  ======  ========  =========  =========  ==========  ===========

Every row of the specification holds at every crossing, and the function bench gives both selections within 59.23 to 61.87 dBΩ. psr35 misses −20 dB by 0.7 dB at ff and 0 °C with the passives high. That crossing was not traced with make supply. RD is high there, so its current into the drain is lower, while XCBL follows the fast oxide, which would tip the balance that XCBL sets (estimate). The miss stands in signoff/pending (psr35_crossing). psr_band reads −13.0 to −17.3 dB at the crossings.
