# spurfree-cmut-rx

spurfree-cmut-rx is one receive channel of a CMUT ultrasound imaging chip, built from the SKY130 5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5) and the native 5 V NMOS (nfet_05v0_nvt). It selects one of two CMUT elements, converts the element current to a voltage in a single-ended resistive-feedback transimpedance amplifier (TIA) at about 60 dBΩ over 17.5 to 52.5 MHz, and drives 1 Vpp onto a shared column bus through a PMOS source follower and an output-enable switch. It runs from 3.3 V ± 5 % over 0 to 85 °C and is biased from one 50 µA reference current.

```
            input_select              tia_core                 bus_buffer    out_switch
 ele0 ───►┌───────────────┐ tia_in ┌────────────────────────┐ tia_out ┌─────────┐ buf ┌──────┐
          │ MS0 series    ├───────►│ MCS ─► MSF ─┬──────────┼────────►│ MBF     ├────►│ TG   ├───► bus
 ele1 ───►│ MS1 series    │    ▲   │ MLD,MLC MSK │          │         │ MBS     │     │      │
          │ MH0, MH1 shunt│    └───┼──── RF (CF) ◄┘          │         └────▲────┘     └──▲───┘
 sel  ───►└───────────────┘        └──────▲──────▲───────────┘              │ vbb          │ oe
                                     vbp, vbpc   │ vbn     ┌──────┐         │
 iref ───────────────────────────────────────────────────►│ bias ├─────────┘
                                                           └──────┘
```

The series switch of the selected element connects it to the TIA input, and the shunt switch of the other element grounds it. The TIA is a common-source NMOS (MCS) with a cascoded PMOS current-source load (MLD, MLC), followed by a native source follower (MSF), with one straight res_high_po resistor (RF) and a MIM capacitor (CF) in the feedback. The native follower keeps the MCS drain only about 0.3 to 0.5 V above the output, which leaves the cascoded load in saturation at the slow, cold corner. It sits in a p-well of its own, isolated by deep n-well and tied to its source, so it has no body effect and the MCS drain swings 1.15 Vpp rather than 1.3 Vpp for 1 Vpp at the bus. The bus current source (MBS) runs at a low current density from a bias line of its own (vbb), filtered inside bus_buffer, so it stays in saturation at the top of the bus swing at ss and adds no bias noise. There is no differential pair, whose idle half would add input-referred noise. The bus follower (MBF) has its n-well tied to its source, so its gain has no body effect. The PMOS of the output switch has its n-well switched to the buffer's side while oe is high and to vdd while it is low, so it carries the whole swing without body effect and a bus driven by another channel forward-biases no junction. The gates of MBS and of the follower sink MSK are held by 24 pF each, because their Cgd would otherwise move them with the output.

pd powers the channel down. Both elements are then held at vss by their shunt switches, the bus is released as with oe low, and the bias block opens the iref pin from its diode, so the chip's reference source stops. A PMOS header on the follower's drain and a small pull-down on tia_out hold the amplifier off, with no switch on tia_in or on the MCS drain. The channel then draws less than 0.1 µA, and it is back within 10 mV and 0.5 dB about 3 µs after pd falls, as long as the bias filters take.

The channel rejects ripple on its supply by design, because a chip arrays it by the hundred beside other circuits on one 3.3 V rail. A current from vdd into the MCS drain reaches the bus as if it entered the input. RD's current is balanced by the series switches' gates, which are driven from vdd and couple into tia_in, and the load's own supply current, which arrives in phase with RD's, by a 0.7 pF PMOS capacitor from vdd onto tia_in (XCBL), whose oxide tracks those gates over the corners. MLC sits in an n-well of its own on its source, so its drain junction does not hang on vdd, and the follower's drain is fed through its 50 µm header with 30 pF to vss (XCFD), so MSF's Cgd does not carry the supply onto the drain. 1 V on vdd reaches the bus at −24.6, −22.2 and −22.7 dB at 35 MHz (tt, ss, ff), against −15.0, −15.3 and −13.7 dB before these parts. vss is the source of MCS and the reference of the whole signal path, so the elements' return must be the channel's own vss: moved against the elements' return, 1 V on vss puts +20.5 dB at the bus at 35 MHz, and with the elements returned to vss −33.6 dB (tt).

## Results

The figures below come from `signoff run signoff/rx.toml` in CI on a clean clone, with all five blocks drawn and extracted, and agree with the datasheet, which `make datasheet` writes from the same run with the worst value and margin of every row, the model's parameters and the curves. Each block's extracted netlist, with its parallel fingers merged into one device (build/extracted/BLOCK.merged.spice, written by `make extract`), is simulated in place of its schematic. The wires between blocks are the capacitances that the drawn channel's extraction adds to its blocks (`make wires`), and the part of the follower's p-well junction that extraction leaves out is an estimate. The corners are tt (3.3 V, 27 °C), ss (3.135 V, 0 °C, resistors and capacitors high) and ff (3.465 V, 85 °C, resistors and capacitors low). The mismatch rows use 8 fixed-seed samples at each corner.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Transimpedance at 35 MHz into the bus | 57.5 to 62.5 dBΩ | 60.65 | 61.56 | 59.54 | extracted blocks |
| Upper −3 dB frequency | ≥ 60 MHz | 94.5 | 90.6 | 93.1 | extracted blocks |
| Upper −3 dB frequency at ss and 85 °C | ≥ 60 MHz | | 76.9 | | extracted blocks |
| Gain peaking with the 45 pF source | ≤ 1.5 dB | 0.69 | 0.53 | 0.68 | extracted blocks |
| THD at 35 MHz, 1 Vpp at the bus | ≤ −36 dBc | −47.9 | −43.1 | −41.3 | extracted blocks |
| Swing at the bus in the THD bench | 0.98 to 1.02 V | 1.004 | 1.005 | 1.004 | extracted blocks |
| Input-referred noise, 17.5 to 52.5 MHz | ≤ 200 nA rms | 107 | 100 | 125 | extracted blocks |
| Isolation of the unselected element, worse selection | ≤ −40 dB | −73.3 | −73.1 | −73.5 | extracted blocks |
| Supply power, idle | ≤ 40 mW at tt | 32.1 | | | extracted blocks |
| Function from power-up, both selections | 57.5 to 62.5 dBΩ | 60.65 to 60.71 | 61.57 to 61.67 | 59.54 to 59.57 | extracted blocks |
| Transimpedance over mismatch | 57.5 to 62.5 dBΩ | 60.48 to 60.83 | 61.40 to 61.74 | 59.37 to 59.72 | extracted blocks |
| THD over mismatch | ≤ −36 dBc | −48.0 to −47.5 | −44.4 to −42.7 | −41.5 to −40.8 | extracted blocks |
| Bus current with oe low | ≤ 1000 nA | 0.7 | 0.7 | 4.4 | extracted blocks |
| Supply and iref current in power-down | ≤ 10 µA | 0.071 | 0.074 | 0.081 | extracted blocks |
| Wake-up from power-down | ≤ 5 µs | 3.10 | 3.35 | 2.85 | extracted blocks |
| Bus current in power-down | ≤ 1000 nA | 2.0 | 1.9 | 1.4 | extracted blocks |
| Supply to bus at 35 MHz (psr35) | ≤ −20 dB | −24.6 | −22.2 | −22.7 | extracted blocks |
| Worst supply to bus, 17.5 to 52.5 MHz (psr_band) | ≤ −20 dB | −15.3 | −14.7 | −14.4 | extracted blocks, missed, pending |
| Recovery from ten times full scale (overload_ns) | ≤ 100 ns | 28.6 | 30.9 | 27.4 | extracted blocks |
| Disabled channel on a shared bus (crosstalk_disabled) | ≤ −60 dB | −67.5 | −67.7 | −67.1 | extracted blocks |
| Model minus transistors, zt35 | −0.5 to 0.5 dB | −0.26 | −0.26 | −0.26 | model |
| Upper −3 dB frequency of the model | ≥ 60 MHz | 99.0 | 95.0 | 97.7 | model |
| THD over a long record, stretch | ≤ −46 dBc | −46.5 | −40.1 | −44.9 | model |
| Dynamic range, stretch | ≥ 66 dB | 69.8 | 69.6 | 69.6 | model |
| Model minus transistors, THD, stretch | −3 to 3 dB | 1.4 | 3.1 | −3.6 | model |
| Model's buffer and switch HD2 minus the trace | −2 to 2 dB | −0.08 | −0.31 | −0.18 | model |

The rows from psr35 down to crosstalk_disabled are the design's own, in signoff/rx.toml. psr_band is missed at every corner after attempts 28 to 30 and stands in signoff/pending: at 52.5 MHz the input_select and RD pair alone leaves about −20 dB (design notes, Supply rejection).

The drawn core is judged on its own by `signoff run signoff/tia_core.toml`: zero DRC errors in Magic's full rules and the kit's KLayout deck, an LVS match of 21 devices and 8 ports, and the phase margin of its loop with the 45 pF element, its switch and the bus buffer (59.7, 61.6 and 59.6 degrees at tt, ss and ff, at least 45 required). The core measures 157.4 × 243.9 µm (38,379 µm²), with the follower's deep n-well and the drain filter's 30 pF inside that outline.

The other four blocks are drawn as well, and each ends SIGNOFF PASS alone (`signoff run signoff/BLOCK.toml`: zero DRC errors, an LVS match and a row of its own at tt, ss and ff on the extracted block). Magic writes about 1,190 fingers for the five blocks, so `make extract` merges the parallel fingers of each block, which keeps the mismatch statistics and takes one THD transient of the channel from over ten minutes to about 40 s (design notes, Drawn blocks).

| Block | Size (µm) | Area (µm²) | Own row on the extracted block (tt, ss, ff) |
|---|---|---|---|
| input_select | 106.7 × 68.1 | 7,268 | selected series switch, 6.12, 6.78, 6.34 Ω (≤ 10) |
| tia_core | 157.4 × 243.9 | 38,379 | phase margin, 59.7, 61.6, 59.6° (≥ 45) |
| bias | 225.3 × 56.6 | 12,741 | vbp mirror current, 106.4, 105.7, 107.4 µA (80 to 120) |
| bus_buffer | 312.7 × 92.3 | 28,853 | gain at 35 MHz into 3.2 pF, 0.952, 0.954, 0.950 (≥ 0.9) |
| out_switch | 73.5 × 65.3 | 4,801 | on-resistance over the bus range, 16.25, 19.37, 15.18 Ω (≤ 40) |
| sum | | 92,042 | without the wiring between blocks |

The loop gain at low frequency (A0) is 50, 57 and 40 at tt, ss and ff, with a phase margin of 58.6, 60.6 and 58.6 degrees at a crossover of 63 to 65 MHz (ac bench, extracted blocks). No block is self-biased, because the bias block mirrors the iref pin, so the channel has one DC state. The power-up ramps of the function and power benches are its start-up evidence, and the peaking row and the loop's phase margin are its stability evidence.

The model (spurfree/model.py) solves the closed loop from block simulations of the same run and corner, made by the model bench: the extracted core's two-port with the bus buffer in place, the series switch's two-port, .noise densities and a 35 MHz transient for the harmonics of each stage. It reads zt35 0.26 dB below the transistors and the input noise within 0.5 nA of the noise bench, and its long records give the dynamic range of 70 dB and the amplitude sweep of the datasheet. A series switch of one finger is caught by the f3db row and by the model's own bandwidth row.

The worst THD over corners is −41.3 dBc (ff) and over the locked mismatch samples −40.8 dBc (ff). 40 samples at ss and at ff (`make mismatch` of 9b8d9f3) give −41.4 dBc at worst at ss (sample 20) and −40.8 dBc at ff (sample 6). The design's own target of −42 dBc at every corner is met at tt and ss and missed by 0.7 dB at ff after attempts 20 to 27, and the model's THD misses the stretch row of −46 dBc. Both stand in signoff/pending, and the design notes record the attempts (THD margin at every corner, Attempts 25 to 27). The harmonic trace of the extracted channel of attempt 27 (`make harmonics`, design notes, Where THD is made) shows where THD is made. At tt and ss the native follower's own HD2 cancels part of the MCS drain's, and HD2 at tia_out is −60.8 and −46.5 dBc. At ff the two add, to −43.9 dBc. The bus buffer adds −52.1, −52.2 and −51.1 dBc of HD2 of its own in place at tt, ss and ff, and the output switch −58.0, −56.1 and −63.8 dBc, and HD3 at the bus is −49.4, −47.7 and −47.6 dBc. The crossings of process, supply, temperature and passives outside the three corners are run with `make crossings` on the five extracted blocks. Every row of the specification holds there, with THD of −41.8 dBc at worst (sf, 3.135 V, 85 °C). The crossings take each skewed process at one supply, and THD at sf and 85 °C worsens as the supply rises. psr35 misses by 0.7 dB at ff, 0 °C with the passives high, which stands in signoff/pending (design notes, Corners and crossings).

## Use

The set-up is two commands, both from the project's root:

```
make tia CORNER=ss TEMP=0    # ac, noise and a 35 MHz transient of the whole channel at one corner
make test                    # unit tests, then signoff run on every configuration in signoff/
```

On a fresh clone either command first makes the Python environment build/venv with the packages pinned in requirements.txt, and draws and extracts the five blocks. Both steps are repeated only when requirements.txt or a block's drawing, netlist or configuration changes. `make test` also extracts the whole channel and writes its abstract.

`make tia` takes CORNER as tt, ss or ff and TEMP in °C (default: the corner's own). `make harmonics CORNER=tt` runs the THD transient and prints the harmonics at every node from tia_in to the bus and those that each stage adds itself (build/harmonics/CORNER), outside CI. `make supply CORNER=tt` runs the supply bench on the channel and again on copies of its netlists in which the vdd terminals of each device group are moved to a port of their own (build/supply), and prints each group's share of the gain from vdd to the bus at 17.5, 35 and 52.5 MHz beside the whole channel's figure, outside CI. It fails when the shares add to more than 0.1 dB away from that figure. `make model` runs the model bench at each corner (build/model/CORNER) and the model's long records, an amplitude sweep from 0.1 to 1.5 Vpp and a spectrum at 1 Vpp (build/model/records.json). `make datasheet`, after `make test`, `make model` and `make mismatch`, writes doc/datasheet.rst and its plots from those runs. It takes every figure that a row of the signoff run gives from that run, and it stops without writing anything when a run lacks a figure that the datasheet prints, such as those of the supply, overload and crosstalk benches. `make gmid` sweeps the three devices at each corner and writes the sizing table doc/sizing.rst. `make layout` draws the five blocks into build/layout/BLOCK.gds and the channel that places them into build/layout/rx_channel.gds, `make extract` checks and extracts each block through signoff, and `make picture` redraws doc/BLOCK_layout.png for each block and for the channel. `make wires` extracts the whole channel flat and rewrites the wire section of circuits/rx_channel.spice from it, and `make abstract` writes its LEF abstract build/abstract/rx_channel.lef with Magic. `make mismatch` runs the thd and ac benches through 40 fixed-seed mismatch samples at ss and at ff (build/mismatch), outside CI. `make blocks` runs the block testbenches of input_select, out_switch, bus_buffer and a single series switch's noise at each corner, and `make crossings` runs the channel's ac, thd, noise and function benches at the seven crossings (benches/crossings.toml). Both go through `signoff sim` with the locked corners.

The tools are ngspice 45, Magic, netgen, KLayout and xschem, Python 3.11 with the packages pinned in requirements.txt (gdstk draws the layout, matplotlib the datasheet's plots), GNU make and patch, the SKY130 kit under PDK_ROOT, and `signoff`, the sign-off command of this machine. layout/plot.py writes the layout pictures doc/BLOCK_layout.png with the klayout module of $PYTHON_EXE. `signoff run` ends in one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason. .ci/run checks for the tools and the kit, runs `make test` on its clean clone, rebuilds the device tables and sizes, and runs `make tia CORNER=tt` on a second fresh clone.

The channel holds no clocked or synthesised logic: sel, oe and pd are static pins, decoded by inverters and NOR gates inside input_select, out_switch and bias. The logic parts of the sign-off check (self-checking bench, reset test in Icarus, OpenROAD flow and logic fault) therefore do not apply.


![input_select layout](doc/input_select_layout.png)
![bias layout](doc/bias_layout.png)
![bus_buffer layout](doc/bus_buffer_layout.png)
![out_switch layout](doc/out_switch_layout.png)

## The channel as one cell

![rx_channel layout](doc/rx_channel_layout.png)

rx_channel places the five blocks in 598.6 × 250.0 µm (149,650 µm²) and draws the wires between them as straight metal runs (layout/rx_channel.py). tia_core sits at the lower left, upside down, so that its input lies along the top edge of the cell. bus_buffer lies upside down along the bottom beside it with bias above, and out_switch sits at the right end. input_select sits above bias, right of the channel of vertical runs beside the core, and is turned and raised as far as the cell's height allows to bring its tia_in pad near the core's input. The script reads the core's height from its GDS and places input_select, the top edge and the core's supply straps from it. tia_in is one met3 run, 2 µm wide and about 140 µm long, from the feedback capacitor along the core's top edge, up the channel and across to the series switches. No wire of d, vbp, vbpc or the bus runs alongside it. sel crosses the core over its vdd sheet and climbs the channel on met3, because a straight run at the decoder's height would cross the input device. The column bus, vss and vdd run straight from the bottom edge to the top edge, so channels stacked in one column connect by abutment. The cell fits the pitch of the array in "Transimpedance Amplifier for Integrated 3D Ultrasound Biomicroscope Applications" (section III.B), 600 µm wide under two 600 µm elements.

| Pin | Metal | Position (µm from the lower left corner) |
|---|---|---|
| ele0, ele1 | met5 | pads of 10 × 14.4 over input_select, centred at (171.3, 233.6) and (270.1, 233.6) |
| bus | met4 | vertical run 6 wide at x 486.9 to 492.9, bottom edge to top edge |
| vss | met4 | vertical rail 12 wide at x 562.6 to 574.6, bottom edge to top edge |
| vdd | met5 | vertical rail 16 wide at x 582.6 to 598.6, bottom edge to top edge |
| oe, iref, pd, sel | met4 | left edge, 0.8 wide, at y 46.3, 109.0, 126.5 and 134.9 |

`signoff run signoff/rx_channel.toml` judges the drawn channel: zero DRC errors, an LVS match of its 71 devices and 9 ports against circuits/rx_channel.spice without its capacitors, the lef check of its abstract, and the transimpedance at 35 MHz on its flat merged extraction, 60.63, 61.54 and 59.51 dBΩ at tt, ss and ff (row drawn_zt35, 57.5 to 62.5 dBΩ). That extraction leaves out the estimate of the follower's p-well junction, and it reads within 0.02 dB of the zt35 row of the rx configuration, which holds the estimate. circuits/rx_channel.sym is the channel's xschem symbol, with its pins in the subcircuit's order. Each port is drawn as a pin shape over its whole rail, pad or wire end, which the LEF keeps as the pin, and the rest of the metal lies under obstructions.

## Pins

| Pin | Direction | Function |
|---|---|---|
| ele0, ele1 | analog in | CMUT element electrodes, each 44 pF plus 1 pF of flip-chip parasitic |
| bus | analog out | column bus, 3.2 pF ∥ 310 kΩ |
| sel | static in, 3.3 V CMOS | low selects ele0, high selects ele1 |
| oe | static in, 3.3 V CMOS | high connects the buffer to the bus |
| pd | static in, 3.3 V CMOS | high powers the channel down, holds both elements at vss and releases the bus |
| iref | bias in | 50 µA sunk into the pin |
| vdd, vss | supply | 3.135 to 3.465 V |

## Files

| Path | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, the top level rx_channel with its wire capacitances written by spurfree/wires.py, and its xschem symbol |
| benches/ | one ngspice deck a row of the specification, the core's loop bench, the loop-gain block that it shares with the ac bench, and the crossings configuration; benches/blocks/ holds the block testbenches and their configuration, benches/model/ the block decks of the model bench, benches/drawn/ the decks of each drawn block's own row |
| spurfree/ | raw-file reader, harmonic extraction, noise integration and the noise budget, run as the benches' post scripts; the channel's model, its bench, its long records and the datasheet generator |
| gmid/ | device sweeps and the sizing script |
| layout/ | one gdstk script a block and one for the channel, the device, tap, via, resistor and MIM helpers that they share (parts.py), the plot script and the Magic script of the abstract |
| signoff/ | the sign-off configurations of the channel's rows (rx), of the drawn channel (rx_channel) and of each drawn block, the locked limits and the pending list |
| doc/ | datasheet and its plots (generated), design review, design notes, the generated sizing table and a layout picture of each block and of the channel |
| tests/ | unit tests, their inputs in tests/cases/, planted faults in tests/faults/ |

The reference for the channel is X. Huang, H.-K. Cha, D. Zhao, B. Guo, M. Je and H. Yu, "Transimpedance Amplifier for Integrated 3D Ultrasound Biomicroscope Applications", International Journal of Electrical, Electronic and Communication Sciences, vol. 6, no. 9, 2012, sections II and III.
