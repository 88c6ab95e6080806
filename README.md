# vigquotient

vigquotient is an analog divider IP for IHP SG13G2. It computes
V_o = 0.15 V · V_C / V_B about a 1.5 V common mode, for V_B from 0.3 to
0.8 V and V_C within ±0.3 V, from −40 to 125 C and 3.0 to 3.6 V. An
optical-link transmitter uses it to normalise its modulation-amplitude sense by
its average-power sense. A serial test register lets a production tester force
V_B and observe inner nodes.

## 1. Design

Four long-channel NMOS squarers (sg13_hv_nmos, each two 3 µm by 10 µm units
with their own rppd of about 4.2 kΩ) share one source node VS. The
degeneration straightens the squarers' mobility bow. A threshold reference
holds VTG 9 to 16 mV above the bare squarers' threshold over VS: its unit
squarer is fed by a copy of a bare replica's current, so the feed tracks K.
A flipped voltage follower holds VS at 100 to 330 Ω up to 2 MHz, so the
squarers' common current, which moves with V_C, leaves VS where the
reference sets it, and a 1.2 kΩ and 8 pF damper at VS gives the follower's
own loop its margin. The dividend pair takes its gates from VCP and VCN, with overdrives
V_R ± V_C/2 (V_R = VCM − VREF = 0.3 V), and sinks 2K·V_R·V_C. Three
folded-cascode pool adders drive the divisor pair at VTG + V_B ∓ V_o, and it
sinks −4K·V_B·V_o. The tails of pools A and B, which lie inside the divider
loop, run on I_K, the current of one more squarer unit on VCMC, so their
poles follow K as the loop's crossover does. Cascoded PMOS and NMOS mirrors,
each cascode gate a fixed drop from its own mirror's gate, sum both pairs at
node N, whose only stable level is VCM + V_o, so V_o = V_R·V_C/(2V_B). K cancels
between matched squarers. The gain trim adds four short segment pairs whose
gates take 1/8, 1/4, 1/2 and all of V_C from a resistor ladder. C_N of
1.7 pF with a 3.4 kΩ zero resistor sets the loop, whose margins are read by
double injection where N leaves the core, and a two-stage Miller buffer
copies N to VOUT. The core is drawn as one
common-centroid array and simulated extracted.

```
 VBP,VBN ─┬─[test mux]─► pool X ─ X=VTG+V_B ─┬─► pool A ─ GA ─┐
 ATP,ATN ─┘         ▲                       └─► pool B ─ GB ─┤
                lift (VTG, VBN +1 V)                          ▼
 VCP,VCN ───────────────────────────────────────────► squaring core ─ N ─► buffer ─► VOUT
 VREF,VCM ─► threshold reference ─ VTG, VS ──────────────────┘      │
 IBIAS ─► bias ─► every block            N feeds pools A and B ◄────┘
 TCK,TDI,TLD,TRSTN ─► test register (VDDD) ─► test mux ─► ATO
```

| Block | File | Function |
|---|---|---|
| vq_core | `circuits/vq_core.sp`, `scripts/layout_core.py` | squaring pairs, cascoded mirrors with their cascode bias by fixed drops, 4-bit gain trim with its tap ladder, C_N, drawn (195.8 by 205.6 µm) |
| vq_vtref | `circuits/vq_vtref.sp` | replica-fed unit squarer, difference amplifier, VS follower with its damper, start-up boost |
| vq_pool | `circuits/vq_pool.sp` | folded-cascode pool-circuit adder, three instances, output capacitor strapped on in pool X |
| vq_kbias | `circuits/vq_kbias.sp` | unit squarer on VCMC and VS, mirrored into the tail reference of pools A and B |
| vq_lift | `circuits/vq_lift.sp` | matched PMOS followers for pool X |
| vq_buffer | `circuits/vq_buffer.sp` | two-stage Miller unity buffer into 2 pF |
| vq_bias | `circuits/vq_bias.sp` | copies of IBIAS, 15 µA level shifts for pools A and B and 10 µA for the rest |
| vq_testmux | `circuits/vq_testmux.sp` | level shifters, T-switches, observe buffers into 50 pF |
| vq_testreg | `logic/vq_testreg.sv` | serial register, synthesised to sg13g2_stdcell |
| vigquotient | `circuits/vigquotient.sp` | top level, instances only |

The fitted model is `vigquotient/model.py`, fitted and compared with the
transistors by the model bench (`vigquotient/model_bench.py`). The
register's cocotb bench, its Python model and the Icarus reset test are in
`logic/bench/`, and its OpenROAD flow settings in `flow/`. Each command
bench has a module of its own in `vigquotient/`, and the staircase and trim
search sit in `vigquotient/staircase.py`. The datasheet is
`doc/datasheet.rst`.

## 2. Pins

The pins of the top level follow.

| Pin | Level | Function |
|---|---|---|
| VDD, VSS | 3.0 to 3.6 V, 0 V | analog supply and ground |
| VDDD | 1.08 to 1.32 V | test register supply |
| VBP, VBN | 1.1 to 1.9 V | divisor V_B = VBP − VBN |
| VCP, VCN | 1.35 to 1.65 V | dividend V_C = VCP − VCN |
| VCM, VREF | 1.5 V, 1.2 V | common mode and reference, V_R = VCM − VREF |
| IBIAS | 10 µA into the pin | bias current |
| VOUT | VCM ± 0.15 V | output into 2 pF |
| TRIM3..0 | VDD logic | gain trim, 0.95 to 1.10 of the dividend K in 1% steps |
| TCK, TDI, TLD, TRSTN, TDO | VDDD logic | test register, see below |
| ATP, ATN, ATO | analog | forced V_B and observed node |

Every figure holds with each analog input (VBP, VBN, VCP, VCN, VCM, VREF, ATP
and ATN) driven through 1 kΩ, as in every whole-divider testbench. VCP and VCN
are loaded by the gain-trim tap ladder and the common-mode sense resistors of
the threshold reference, so a higher source resistance lowers the gain, and
the trim, set once by the tester, does not take that out.

The register shifts toward bit 0 on TCK, so the first bit shifted in lands in
bit 0 (FORCE) after four clocks, and TLD copies the word to the mux. TRSTN low
clears both stages and gives normal mode.

| Bits | Name | Function |
|---|---|---|
| 0 | FORCE | pool X reads ATP and ATN in place of VBP and VBN |
| 3:1 | TAP | ATO observes 0 none, 1 VTG, 2 X, 3 GA, 4 GB, 5 N, 6 VREF, 7 bias |

## 3. Results

The table gives each row of the specification over the three corners: tt
(3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C) and fast_hot (ff, 3.6 V, 125 C).
A range covers the row's own points at that corner. It is written by
`scripts/datasheet.py` (`make datasheet`) from the same sign-off run as the
characteristics table of `doc/datasheet.rst`. In every whole-divider
testbench vq_core is simulated as extracted from its drawn layout (`make gds`,
Magic extraction by signoff), every other analog block from its hand-written
netlist, and the register from the netlist that `scripts/netlist_spice.py`
generates from its synthesised SystemVerilog. The logic rows come from the register's RTL and its routed layout.

<!-- results table: written by scripts/datasheet.py -->

| Row | Limit | tt | slow_cold | fast_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| quotient_error | ≤ 8 % FS | 0.502 to 1.30 | 0.419 to 1.10 | 0.703 to 1.54 | extracted core | met |
| bandwidth | ≥ 2 MHz | 2.51 to 4.53 | 2.07 to 3.66 | 3.08 to 5.67 | extracted core | met |
| loop_phase_margin | ≥ 45° | 55.2 to 65.5 | 59.3 to 68.5 | 50.4 to 62.0 | extracted core | met |
| offset_sigma | ≤ 4 mV | 2.60 | 2.64 | 2.56 | extracted core | met |
| startup | ≤ 5 µs | 1.91 to 2.31 | 2.27 to 2.77 | 1.65 to 2.24 | extracted core | met |
| testmode_gain | ≤ 1 % | 0 | 0 | 0.000100 | extracted core | met |
| supply_current | ≤ 0.65 mA | 0.523 | — | — | extracted core | met |
| quotient_error_model | ≤ 3 % FS | 1.15 | 0.987 | 2.18 | model | met (stretch) |
| supply_sensitivity | ≤ 2 % FS | 0.101 | 0.0683 | 0.147 | extracted core | met (stretch) |
| function_typ | ≤ 8 % FS | 0.373 | — | — | extracted core | met |
| function | ≤ 8 % FS | 0.373 | 0.358 | 1.88 | extracted core | met |
| buffer_phase_margin | ≥ 45° | 72.1 to 73.0 | 74.4 to 78.4 | 66.5 to 68.3 | schematic | met |
| pool_phase_margin | ≥ 45° | 60.3 to 61.8 | 59.8 to 61.3 | 60.7 to 62.2 | schematic | met |
| vtref_phase_margin | ≥ 45° | 71.7 to 74.2 | 74.6 to 76.7 | 68.2 to 71.0 | extracted core | met |
| vtref_error | ≤ 20 mV | 11.5 to 12.9 | 12.5 to 13.4 | 9.25 to 12.1 | extracted core | met |
| model_agreement | ≤ 1.5 % FS | 0.477 | 0.348 | 0.831 | model against extracted core | met |
| logic_bench | ≤ 0 | 0 | — | — | RTL | met |
| logic_reset | ≤ 0 | 0 | — | — | RTL | met |
| flow_violations | ≤ 0 | 0 | — | — | routed | met |
| flow_setup_slack | ≥ 0 | 29.1 | — | — | routed | met |
| flow_hold_slack | ≥ 0 | 0.104 | — | — | routed | met |
| loop_gain_margin | ≥ 10 dB | 13.5 to 19.0 | 14.2 to 20.4 | 12.5 to 17.3 | extracted core | met |
| step_settling | ≤ 1 µs | 0.235 to 0.540 | 0.265 to 0.485 | 0.280 to 0.525 | extracted core | met |
| core_saturation | ≥ 0 mV | 175 to 232 | 202 to 244 | 148 to 217 | schematic core in the divider | met |
| follower_phase_margin | ≥ 45° | 58.3 to 60.1 | 58.9 to 61.3 | 57.7 to 58.6 | extracted core | met |
| follower_gain_margin | ≥ 10 dB | 27.0 to 29.3 | 26.9 to 29.2 | 27.0 to 29.5 | extracted core | met |
| observe_phase_margin | ≥ 45° | 95.7 to 98.4 | 97.6 to 101 | 94.6 to 96.7 | schematic | met |

<!-- end of results table -->

The figures come from one `.ci/run` on a clean clone with an empty HOME, at
commit d1f6869: `signoff run signoff/vigquotient.toml` ended in SIGNOFF PASS
(25 of 25 spec items in 1415 s, three planted faults caught), and `signoff
run signoff/vq_core.toml` in SIGNOFF PASS (DRC, LVS, extraction, the
specification's 4 mV core offset row at 1.56 to 1.60 mV from 30 samples and
the core's own 2 mV share at 1.76 to 1.82 mV from 200). The whole `.ci/run`
took 1792 s and 11,097 CPU seconds of user time (101 s of system time),
with a long mismatch run beside it at the lowest priority. The loop margins
are read by double injection where N leaves the core, the VS follower's at
the sink's gate and the observe buffers' at their inputs, at both
temperature ends, each at the code that the trim search picks (5 at tt and
slow_cold, 6 at fast_hot). The threshold loop's row in that run still came
from a single voltage injection; read by double injection at the same break
after that run it gives 66.1 to 74.9° with at least 36.4 dB (design notes,
section 2.31).

Rows not met and items still open are listed with their reasons in
`signoff/pending`, which CI prints.

## 4. Use

On a machine with the tools below, two commands cover the main job and the
tests. Each makes the project's Python environment (`build/venv`, from
`requirements.txt`) when it is missing and runs everything in it, so the
system Python needs only its venv module.

```
make typ     # the whole divider on transistors at typical
make test    # pytest, then signoff run on each configuration in signoff/
```

The project needs these tools on the machine: `signoff` (the sign-off
command), ngspice, Yosys, Magic, netgen, Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME`, make and the IHP SG13G2 kit under
`PDK_ROOT`. Both variables must be set, and the flow and CI stop with a
message when either is missing. The Python packages (NumPy, matplotlib,
cocotb, KLayout, pytest) are listed in `requirements.txt`.

| Command | Does |
|---|---|
| `make typ` | the whole divider on transistors at typical: trim search, then V_B from 0.3 to 0.8 V at V_C of −0.3, 0 and 0.3 V |
| `make corners CORNER=slow TEMP=-40 VDD=3.0` | the sweep at one corner (a corner name, or slow, typical, fast), at one point or with no TEMP at −40, 27 and 125 C, then the 30-sample offset run |
| `make mismatch` | the long mismatch run outside CI: 200 fixed-seed samples of the divider's and the core's offset at each corner, each σ with its one-sided 95% upper bound in `build/mismatch/record.txt` |
| `make testmode` | serial load, forced V_B, the tester's three-point gain, then every tap into 50 pF, with each tap's node and settling |
| `make model` | block benches, the model's fit and its comparison with the transistors at each corner (one with `CORNER=`) |
| `make logic` | the register's cocotb bench against its Python model, then the Icarus reset test |
| `make flow` | the kit's stock OpenROAD flow on the register, routed, with its slow and fast slack |
| `make datasheet` | plots, `doc/characteristics.rst` and the results table above, from the last sign-off run |
| `make gds` | draws vq_core into `build/gds/` with the kit's PCells |
| `make layout` | `make gds`, `signoff run signoff/vq_core.toml`, then the transfer bench on the extracted core |
| `make crossings` | each block's shortest bench at the crossing corners (`crossings/`), outside CI |
| `make test` | pytest, then `signoff run` on each configuration in `signoff/` |

`signoff run` ends with its verdict. Only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every failure stands in `signoff/pending`.

The datasheet is `doc/datasheet.rst`. The design review and its coverage are
in `doc/design_review.rst`, and the device bench and every design failure
met so far are in `doc/design_notes.rst`.
