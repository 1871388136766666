# Seiquad

Seiquad is a multiplying DLL for the controller PHY of a 6400 Mb/s LPDDR5
interface. It multiplies a 400 MHz reference by 16 to a 6.4 GHz ring clock and
divides that into I and Q at 1.6 GHz, which with their complements give four
phases one UI (156.25 ps) apart. Once every reference period the select pulse
SEL switches the ring's first stage from its own feedback to the reference, so
the reference edge replaces one ring edge and the phase error accumulated by
the ring is discarded. A replica of the injection stage makes the edge that the
ring would have made without injection, and the tuning loop compares the two
edges in a windowed tri-state PFD. A chopped arbiter on the same two edges
drives a static-phase-offset trim of the charge pump. The design is pre-layout
on ASAP7 (BSIM-CMG, predictive) at 0.7 V +-5% from -40 to 125 C.

```
 REF ──┬──────────────────────┐                                  band[3:0]
       │               ┌──────▼─────────── ring ─────────────────────┴──┐ ckp/ckn ┌────────┐ 3.2G ┌──────────┐ I,Q ┌──────────┐
       │        sel ──►│ injection stage → inv → inv ─┬─ output buffer ─┼────────►│ miller ├─────►│ cml_div2 ├────►│ cml2cmos ├─► I IB Q QB
       │               │ replica stage ◄──────────────┘   SEL_PD delay  │         └────────┘      └──────────┘     └────┬─────┘
       │               └────┬───────────────┬──────────────────┬────────┘                                              │ I
       │                    │ inj_edge      │ nat_edge         │ sel_pd         ┌───────────────────────────────────┐  │
       │                    ▼               ▼                  ▼                │ tspc_div4 + select-pulse generator│◄─┘
       │               ┌───────────────────────────┐                            └──┬──────────┬────────────┬────────┘
       │               │ pfd (window-limited)      │── up, dn ──► charge_pump ──► vctrl     sel, fb_clk, div_state
       │               │ arbiter (chopped, held)   │── early ──┐     ▲ trim, hold    │ vhi, vlo
       │               └───────────────────────────┘           ▼     │               ▼
       └─────────────────────────────────────────────────► logic: sequencer, band search, lock, SPO trim, registers
```

## Results

The CI run of 2026-12-22 on commit 555ea5e (`.ci/run` on a clean clone with an
empty HOME, last line `SIGNOFF OPEN`) gives the rows below where they differ
from the older table that follows. The loop bench now starts the band plates at
their settled levels, and the logic closes on the edge after the one counted at
REF.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| ring_low, ring_high, band_overlap | 5.6, 6.8 GHz, 20% | 3.26 to 10.10 GHz, 48.3% | 2.10 to 7.42 GHz, 38.6% | 5.09 to 13.31 GHz, 57.3% |
| sel_margin | at least 20 ps | 25.29 | 19.54 (open) | 26.73 ps |
| injection_stretch | within 0.5 ps | -0.158 | 0.682 (open) | -0.223 ps |
| injection_transfer | at most 0.5 | 0.626 (open) | 0.286 | 0.490 |
| replica_offset | within 0.2 ps | -0.164 | -0.300 (open) | 0.164 ps |
| lock_start, lock_correction, lock | 8 ps, 25%, 10 cycles | 9.00 ps, 61.1%, 10 | 9.23 ps, 35.8%, 10 | 9.03 ps, 76.8%, 10 |
| step_settled, step_wide | at most 2 ps, 0 | 0.04 ps, 0 | 0.68 ps, 0 | 0.15 ps, 0 |
| period_error, spur | at most 2 ps, -35 dBc | 0.50 ps, -46.8 dBc | 2.63 ps (open), -36.4 dBc | 0.31 ps, -58.3 dBc |
| model_agreement | at most 20% | 3.96 | 36.4 (open) | 7.15% |
| lock_time, trim_time, bandwidth | 3 us, 3 us, 20 MHz | 1.97, 2.59 us, 9.40 MHz | 2.29, 2.59 us, 8.01 MHz | 2.46, 2.59 us, 14.59 MHz |
| settle_start, settle_lock | 16 ps, 10 cycles | 19.5 ps, 10 | 19.8 ps, 10 | 19.3 ps, 10 |
| division_low, division_high | 5.6, 6.8 GHz | 5.20 to 7.39 | 5.20 to 7.25 | 5.20 to 7.39 GHz |
| miller_margin | at least 6 dB | 11.3 | 11.4 | 9.0 dB |
| iq_error | at most 3 deg | | no figure: no seed divides (open) | |
| power, jitter | 8 mW, 4 ps | 3.71 mW, 0.179 ps | | |

The edge run from +9 ps (`make edge-plus CORNER=tt`, commit 811db49) held lock
for 10 cycles by cycle 11 without alternating (doc/records/edge_plus.rst).

The table below is from the fourth CI run of 2026-12-21, before the rebuild.

| Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| ring_low, lowest ring frequency | at most 5.6 GHz | 3.35 | 2.24 | 5.06 GHz | schematic, `ring` |
| ring_high, highest ring frequency | at least 6.8 GHz | 9.58 | 7.12 | 12.26 GHz | schematic, `ring` |
| band_overlap, least overlap of adjacent bands | at least 20% | 50.3 | 29.8 | 61.6% | schematic, `ring` |
| search_path, bands miscounted at vmid | 0 | 0 | 0 | 0 | schematic, `search` |
| sel_margin, least select margin at 5.6 and 6.8 GHz | at least 20 ps | 25.8 | 21.4 | 21.5 ps | schematic, `search` |
| miller_margin, ring drive over the Miller sensitivity, 5.6 to 6.8 GHz | at least 6 dB | 11.3 | 11.4 | 10.3 dB | schematic, `miller` |
| division_low, lowest frequency divided by 16 | at most 5.6 GHz | 5.20 (sweep's end) | 5.34 | 5.20 GHz (sweep's end) | schematic, `chain` |
| division_high, highest frequency divided by 16 | at least 6.8 GHz | 7.40 | 7.37 | 7.40 GHz (where counting starts) | schematic, `chain` |
| division_low_2x, division_high_2x, Miller wire loads doubled | as above | 5.20 to 7.40 | 5.20 to 7.37 | 5.20 to 7.40 GHz | schematic, `chain` |
| iq_error, duty_i, duty_q, 20 mismatch seeds | at most 3 deg; 48 to 52% | | no figure (open): 11 seeds do not divide | | schematic, `iq` |
| lock_time, cold start | at most 3 us | 1.91 | 2.00 | 2.25 us | model, `model` |
| trim_time | at most 3 us | 2.59 | 2.59 | 2.59 us | model, `model` |
| bandwidth, worst over bands and 350 to 425 MHz | at most 20 MHz | 11.0 | 4.9 | 18.6 MHz | model, `model` |
| jitter, 10 kHz to 200 MHz (estimate) | at most 4 ps | 0.160 ps | | | model, `model` |
| settle_start, first error of the settling run | at least 16 ps | 19.8 | 19.8 | 19.5 ps | phase-domain ring and dividers, transistor PFD, arbiter and pump, `settle` |
| settle_lock, cycles held | at least 10 | 10 | 10 | 10 | as above |
| lock_start, first error of the edge run | at least 8 ps | 9.01 | 9.00 | 9.01 ps | schematic, `loop` edge run |
| lock_correction, fall over ten cycles | at least 25% | 46.8 | 38.9 | 74.9% | schematic, `loop` edge run |
| lock_count, periods without 16 ring periods | 0 | 0 | 0 | 0 | schematic, `loop` edge run |
| lock, cycles held | at least 10 | 10 | 10 | 10 | schematic, `loop` edge run |
| period_error, trimmed, settled periods | at most 2 ps | 2.80 (open) | 2.23 (open) | not settled (open) | schematic, `loop` trimmed run |
| period_error_untrimmed (no limit) | | 2.51 ps | | | schematic, `loop` untrimmed run, at tt only |
| spur | at most -35 dBc | -35.22 | -37.54 | not settled (open) | model from the trimmed run's periods |
| model_agreement, phase step | at most 20% | 66.5 (open) | 149.2 (open) | 73.3 (open) | model against the trimmed run |
| power | at most 8 mW | 3.41 mW | | | schematic, `loop` trimmed run |
| logic_bench, failed checks | 0 | 0 of 870 | | | model with the Verilated logic, `logic` |
| reset_test, unknown outputs | 0 | 0 | | | Icarus, `reset` |

Every figure in the table comes from the fourth CI run of 2026-12-21, on
commit d055b3c (`.ci/run` on a clean clone, `signoff run signoff/seiquad.toml`, last line `SIGNOFF OPEN`).
The lock row is counted at the end of an edge run that goes on until lock has
held for 10 cycles: it did so by cycle 15 at tt, 17 at ss_hot and 13 at
ff_cold. "Not settled" means that the trimmed run's injected errors in windows
2 to 5 did not lie within 0.5 ps of their mean, so the bench prints no period
error or spur for it (the spread over those periods was 4.05 ps at ff_cold).
The chain bench sweeps from 7.8 down to 5.2 GHz, so where nothing miscounts
its figures are the sweep's ends. At ss_hot 11 of the 20 mismatch seeds of the
`iq` bench do not divide by 4, so the quadrature rows have no figure; the 9
that divide give at most 1.50 deg (the iq_error attempts record). The flow's
rows have no bench yet. All of these are on the pending list.

The loop's edge run shows the ring's transfer of the injection error. Each
injected edge carries part of its error into the ring's later edges (the
transfer k), so from +9 ps the errors alternate (9.0, 12.3, 6.8, 11.7 ps in
development runs of the edge run at tt) and lock holds for 10 cycles only by
cycle 20. From -9 ps the errors fall steadily. The edge run therefore starts at
-9 ps, which is also the sign at which a dead pump fails. The transfer and the
2.8 ps excess of the half period after the injected edge (the stretch) are the
loop's main open faults. The injection stage is being rebuilt for both, and
its attempts record gives what each step measured.

![Ring tuning by band at tt](doc/plots/tuning_curves.png)
![Transistor loop at tt: VCTRL and the injected error per reference cycle](doc/plots/lock_transient.png)

Both plots come from the second CI run of 2026-12-21, on commit 88422e7, drawn
by `doc/plots/make_plots.py`
from the ring bench's tuning table and the loop bench's edge run at tt. The
Miller divider's sensitivity curves in the datasheet come from
`make miller-curves` of 2026-12-21 on commit d055b3c.

Every figure comes from the transistor schematics (pre-layout, ideal resistors
and capacitors with the corner's spread, 0.15 fF on every internal net,
junction areas on every device) unless it says model. Nothing here comes from
an extracted layout. The jitter figure is an estimate from the ring's impulse
sensitivity and the device noise, with BSIM-CMG's default flicker. The list of
open rows, with their reasons, is `signoff/pending`.

## Setting up and running

You need the tools that this machine provides: ngspice 45 with the ASAP7 kit
under `$PDK_ROOT`, g++ (C++17) and make, Verilator and Icarus Verilog, and
`signoff`, the project's sign-off command. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
is on the pending list.

| Command | What it does |
|---|---|
| `make signoff` | builds the programs and the model and runs `signoff run signoff/seiquad.toml`, every bench at every corner |
| `make test` | builds and runs the tests of the measurement programs and the model, and lints and tests the logic |
| `make params` | characterises the blocks at every corner through the `model` bench and writes `model/params/CORNER.txt`, which the logic bench reads |
| `make ring`, `make search`, `make loop` | one bench at one corner (`CORNER=ss_hot`, default tt) |
| `make settle-wide` | the settling runs from +40 and -40 ps at one corner |
| `make closing-sweep` | the loop bench's closing runs, all eight cases at every corner (CI runs one a corner) |
| `make miller-curves` | the Miller sensitivity from 4.4 to 8 GHz at every corner and both wire settings, and its plot |
| `make chain-wide` | the divider chain swept from 10.5 down to 3.4 GHz at half CI's rate, at every corner |
| `make crossings` | the ring, miller, chain and model benches at the four crossings (ss at -40 C, ff at 125 C and 0.665 V, and each with the passives at the opposite end of their spread) |
| `make sel-codes`, `make lock-power` | development decks at tt: the ring cycle each select code replaces, and the prescaler's and replica foot's supply current |

CI (`.ci/run`) builds everything, runs `make test` and then `signoff run` on
every configuration. The CI run of 2026-12-22 on commit 555ea5e (`time bash
.ci/run` on a clean clone with an empty HOME, last line `SIGNOFF OPEN`) took
38.8 minutes and 150.1 CPU-minutes (148.9 user, 1.1 sys) on 8 cores, with the
loop bench's transistor runs at every corner. In the fourth CI run of
2026-12-21, on commit d055b3c,
`time bash .ci/run` on a clean clone took 53.4 minutes and 192.7 CPU-minutes
(191.0 user, 1.8 sys) on a machine with 8 cores, within the 200 CPU-minutes
planned, with no other simulation running. The loop bench takes most of it, 28
to 35 CPU-minutes a corner with its characterisation, and its chain of runs at
one corner sets the wall time. The new divider benches take 50 to 56
CPU-seconds a run (miller), 75 to 90 (chain) and 113 to 116 (iq). The run
before it, with the untrimmed loop run at every corner and longer divider
benches, took 210.1 CPU-minutes, so the untrimmed run is now made at tt alone.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| ring | the ring loaded by the Miller divider and the TSPC divider's clock input, free-running with SEL low, every band at vref_lo, vmid and vref_hi | f_low_ghz, f_high_ghz, overlap_min_pct |
| search | the band count through the prescaler at every band at vmid, and SEL against a live reference at the bands for 5.6 and 6.8 GHz | band_miscounts, sel_margin_ps |
| miller | the Miller divider driven through a copy of the ring's clock buffer with its swing set by the buffer's rails, loaded by the CML divider: the least drive that divides at 5.6, 6.2 and 6.8 GHz, to 1.5 dB, and the output with the input at rest | margin_db, free_running_ghz |
| chain | the buffer copy, Miller, CML, CML-to-CMOS and TSPC dividers, each loaded by the next, under ring-like edges swept from 7.8 down to 5.2 GHz; every stage's periods are counted against the clock | div_low_ghz, div_high_ghz |
| iq | the chain without the TSPC divider (its input devices copied as loads) at ss_hot over 20 fixed mismatch seeds | iq_error_deg, duty_i_pct, duty_q_pct |
| model | the blocks' characterisation at the corner, then the loop model over references, places in the band, starting phases, the prescaler's phases against I and noise seeds | lock_us, trim_us, bandwidth_mhz, jitter_ps, trim_code |
| loop | the characterisation and model as above, then the transistor runs of `blocks/mdll_top.sp`: the edge run from -9 ps until it has held lock for 10 cycles (at most 20), a two-cycle run that gives VCTRL's offset in the closed loop, the trimmed run with a 10 ps phase step, at tt the untrimmed run, and a closing run that closes the loop from the divider pins as the sequencer does | first_error_ps, correction_pct, held_cycles, miscounted_cycles, period_error_pp_ps, period_error_untrimmed_pp_ps, spur_dbc, power_mw, model_error_pct, closing_missed, closing_held_cycles |
| settle | the settling run from +20 and -20 ps with a phase-domain stand-in of the ring and dividers, fitted at the corner, around the transistor PFD, arbiter, pump and bias; the stand-in's shift comes from the injection sweep, placed in the window of the chain step at the bench's own lock point | first_error_ps, held_cycles |
| logic | the loop model with the Verilated logic at each corner's committed parameters, 45 cases a corner | failures |
| reset | the logic in Icarus after reset | unknown_outputs |

Three planted faults guard the benches: `tests/faults/logic_swap_pairing.patch`
(caught by the logic bench), `tests/faults/pump_mirror_ratio.patch`, a pump
source drawn thirty times its bias diode, caught by the model bench's
bandwidth row (32.6 MHz at tt in a `signoff sim` run on a patched copy), and
`tests/faults/miller_delay.patch`, the Miller divider's delay resistors written
as 20 ohm instead of 20 kohm, caught by the miller bench's margin row (0 dB at
tt in a `signoff sim` run on a patched copy). A
third, `tests/faults/pump_dead.patch`, was run once on the loop bench outside
CI (the dead-pump record in `doc/records/`).

## Repository

| Folder | Contents |
|---|---|
| `blocks/` | one hand-written SPICE subcircuit a block, and `mdll_top.sp` that connects them |
| `benches/` | the command benches that signoff runs; `benches/dev/` holds the blocks' development decks |
| `measure/` | C++17 programs that turn ngspice output into figures, each with its own test executable |
| `model/` | the loop model, its committed parameters (`model/params/`) and the behavioural stand-ins (`model/behavioural/`) |
| `rtl/` | the control logic in SystemVerilog and its testbenches |
| `tests/` | `cases/` (inputs written here), `fixtures/` (inputs taken from elsewhere), `faults/` (planted bugs) |
| `doc/` | datasheet, design notes, design review, logic and model descriptions, attempts records, run records, plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
