# SAFLO

SAFLO is the column converter of a skin-worn laser Doppler perfusion imager. It is
a single-ended 10-bit successive-approximation ADC with one redundant step, built
in SKY130 on a 1.8 V supply. One converter serves 16 pixel columns at 640 kS/s, so
each column is sampled at 40 kS/s. The input spans 0.3 V to 1.5 V between the
references, and 1 LSB is 1.17 mV.

The selected column passes a 16:1 low-Vt transmission-gate mux and is sampled on
the bottom plates of a binary-weighted MIM capacitor DAC while the top plate is
held at vcm = 0.9 V. Each decision is made by a time-domain noise-averaging
comparator: two 8-stage voltage-controlled delay lines race a clock edge, every
stage starved by its own input transistor and loaded by 15 fF, and an SR-latch
arbiter reports which line finished first. The SystemVerilog SAR logic sequences
the conversion, forms the result from nominal weights and, in test mode, streams
every raw decision so that a production tester can solve the true capacitor
weights by least squares.

```
 col[15:0] --->+---------+ bus +---------------+ vs  +-------------------+ top +--------------+
  (pixels,     | colmux  +---->| sample_switch +---->| dac_switch x11    +---->|  comparator  |
  sink in the  | 16 TG   |     | input TG      |     | dac_redundant     |     | line P (top) |--> cmp, rdy
  pixel)       +----^----+     | top TG - vcm  +-----+ cdac_array        |     | line N (vcm) |
                    | sel      +------^--------+     +--------^----------+     | arbiter      |
                    |                 | trk, top_reset        | dac[10:0]     +------^-------+
               +----+-----------------+-----------------------+--------------------+--+
               | saflo_sar (SystemVerilog): sequencer, SAR register, code, raw stream  |<-- clk, rst_n,
               +-----------------------------------------------------------------------+    test_mode, col_hold, col_addr
```

## 1. Results

The table below gives every row of the specification with its latest figure.
Figures come from the schematic (transistors, with estimated wire loads) unless
the column says otherwise; each names the run that made it.

| Row | Limit | Result | Status | From |
|---|---|---|---|---|
| convert_tt: staircase, best-fit error at tt | 1 LSB | 0.40 LSB | met | schematic, staircase at tt |
| staircase: best-fit error at every corner | 1 LSB | 0.40, 0.49, 0.55 LSB (tt, ss_cold, ff_hot) | met | schematic, staircase at each corner |
| staircase_mismatch: 5 fixed-seed samples | 1 LSB | 0.55 to 1.0006 LSB, sample 5 misses | pending | schematic, staircase at tt, 5 samples |
| offset at the 0.3 V end (stretch) | none | -2.04, -0.39, -3.32 mV (tt, ss_cold, ff_hot); -4.68 to +0.51 mV over 5 samples | printed | schematic, staircase at each corner |
| power at tt, column sink included, logic excluded | 100 uW | 58.7 uW | met | schematic, staircase at tt |
| comparator_noise: estimate from .noise | 500 uV | 235, 198, 279 uV (tt, ss_cold, ff_hot) | met on the schematic; the row asks for the extracted layout | schematic, comparator_noise at each corner |
| arbiter_decision: 0.3 mV about each sample's own threshold | 40 ns | 17.1 to 17.5 ns over 30 samples | met on the schematic; the row asks for the extracted layout | schematic, arbiter at ss_cold, 30 samples |
| model_agreement | 0.5 LSB | not built | pending | no run yet (model) |
| calibrated_dnl_yield | 95 % | not built | pending | no run yet (model) |
| weight_match | 0.1 LSB | not built | pending | no run yet (model) |
| raw_dnl_yield (stretch) | 90 % | not built | pending | no run yet (model) |
| logic_bench: bench around the model | 0 failures | not built | pending | no run yet (model) |
| logic_reset: unknown outputs after reset | 0 | 0 | met | RTL in Icarus, logic_reset |
| setup_slack, hold_slack, route_violations | 0 ns, 0 ns, 0 | not built | pending | no run yet (layout) |
| column_change (own row): tracking after a 1.5 V to 0.3 V column change | 0.25 LSB | 0.005 LSB | met | schematic, tracking at ss_cold |

Each run is `signoff sim signoff/saflo.toml BENCH --corner CORNER` on the
schematics of this revision, and CI repeats every one of them in `signoff run`.
The staircase transient took 6.7 to 8.8 minutes on one core in the runs of this revision (8.8 minutes in the main job of the last CI run), and about 9 minutes when eight run at once on eight cores.
The comparator's own figures at ss_cold are a line delay of 16.8 ns, a reset of
13.2 ns, a hold of `cmp` of at least 12.4 ns after `cmp_clk` falls, and an offset
of 1.38 mV sigma (4.1 mV at 3 sigma) over 30 samples.

Rows that are not met or not built stand in `signoff/pending`, which CI prints.

## 2. Pins

The converter has the following pins. Supplies are 1.8 V +/- 10 %.

| Pin | Direction | Description |
|---|---|---|
| col[15:0] | analog in | Pixel column lines, 0.3 V to 1.5 V, each biased by its pixel's 10 uA sink |
| vrefp, vrefn | analog in | 1.5 V and 0.3 V references |
| vcm | analog in | 0.9 V top-plate and comparator reference |
| vdda, vssa | supply | Analog supply and ground |
| vddd, vssd | supply | Logic supply and ground |
| clk | in | 10.24 MHz conversion clock |
| rst_n | in | Asynchronous reset, active low, released synchronously |
| test_mode | in | 1 streams the raw decisions and forces calibration conversions |
| col_hold, col_addr[3:0] | in | 1 converts col_addr every time, 0 scans columns 0 to 15 |
| code[10:0] | out | Sum of nominal weights, 0 to 1055; 0.3 V is code 16 and 1.5 V is code 1040 |
| code_col[3:0], code_valid | out | Column of the result, and a one-cycle strobe |
| raw_bit, raw_frame | out | Test mode: one decision per cycle, raw_frame high with the first |

The analog core `saflo_core` and the logic meet at `sel[15:0]`, `trk`, `top_reset`,
`dac[10:0]`, `cmp_clk`, `cmp` and `rdy`. `top_reset` closes the top-plate switch
during the first half cycle of a conversion, while every bottom plate sits on
vrefn, so the array is cleared before it tracks the next column.

## 3. Conversion timing

A conversion is 16 cycles of 97.66 ns, as in the following table.

| Cycle | Rising edge | Falling edge |
|---|---|---|
| c0 | decision 11 latched, `dac` cleared, new column selected, `top_reset` rises | `trk` rises |
| c1 | `code`, `code_col`, `code_valid` updated, `top_reset` falls | track |
| c2 to c4 | track | track |
| c5 | `trk` falls (sampling instant), bit 10 tested | `cmp_clk` rises: decision 1 |
| c6 to c15 | decision latched, `cmp_clk` falls, next bit tested | `cmp_clk` rises: decisions 2 to 11 |

## 4. Repository

| Path | Content |
|---|---|
| `xschem/` | Leaf cells: colmux, sample_switch, dac_switch, dac_redundant, cdac_array, vcdl_stage, arbiter |
| `spice/` | comparator and saflo_core, hand-written SPICE above the leaf cells |
| `rtl/` | saflo_sar and its d_cosim wrapper |
| `benches/` | Sign-off benches: staircase, comparator_noise, arbiter, logic_reset, and the bench pixel |
| `review/` | Design-review runs outside CI, with their recorded results |
| `saflo/` | Measurements in Python (best-fit error, power, noise integration) |
| `tests/` | pytest tests of the measurements, logic testbenches, test inputs |
| `signoff/` | Sign-off configuration, the copy of the locked limits, the pending list |
| `doc/` | Design review table, design notes, tester procedure |

## 5. Building and testing

The project needs the SKY130 PDK under `PDK_ROOT`, ngspice 45 with XSPICE and
d_cosim, xschem, Icarus Verilog, Yosys with `read_slang`, Verilator, Python 3 with
numpy and pytest, and `signoff`, the sign-off command installed on the design
machines. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make` | Netlists the xschem cells, compiles the logic and runs the staircase at the typical corner |
| `make test` | pytest, the logic testbench, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make review` | Design-review runs, recorded in `review/results/` |
| `make logic-check` | Self-checking logic testbench, reset test and synthesis check |
| `make cosim-smoke` | The logic inside ngspice with a behavioural comparator |

CI runs `.ci/run`, which installs what it needs and runs `make` and `make test`.
