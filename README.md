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

| Row | Limit | Measured | Source and run |
|---|---|---|---|
| lock_typical, cycles held in lock at tt | at least 10 | 13 | schematic, `loop` at tt |
| power at tt | at most 8 mW | 3.22 mW | schematic, `loop` at tt, last 10 reference periods |
| period error, peak to peak, trim code 0 | at most 2 ps | 6.5 ps (open) | schematic, `loop` at tt |
| ring_low, lowest ring frequency | at most 5.6 GHz | 3.32 (tt), 2.23 (ss_hot), 4.99 (ff_cold) GHz | schematic, `ring` at each corner |
| ring_high, highest ring frequency | at least 6.8 GHz | 9.17 (tt), 6.83 (ss_hot), 11.70 (ff_cold) GHz | schematic, `ring` at each corner |
| band_overlap, least overlap of adjacent bands | at least 20% | 48.9 (tt), 29.3 (ss_hot), 60.4 (ff_cold) % | schematic, `ring` at each corner |
| search_path, bands miscounted at vmid | 0 | 2 (tt), 13 (ss_hot), 0 (ff_cold) (open) | schematic, `search` at each corner |
| lock at ss_hot and ff_cold | at least 10 cycles | not reached (open) | schematic, `loop` |
| every model row (jitter, spur, bandwidth, lock and trim time, agreement) | see the limits | not built (open) | model |
| divider range, Miller margin, I/Q error and duty | see the limits | no bench yet (open) | schematic |

Every figure comes from the CI run of 2026-12-20 (`.ci/run` on a clean clone,
`signoff run signoff/seiquad.toml`, last line `SIGNOFF OPEN`). The tt figures
repeat, digit for digit, those of the `signoff sim` runs made while designing.
Note that ring_high at ss_hot clears its limit by only 0.5%. The trim code is
preset at zero in the loop run until the model, which finds the code at each
corner, exists.

![Ring tuning by band at tt](doc/plots/tuning_curves.png)
![Transistor loop at tt: VCTRL and the injected error per reference cycle](doc/plots/lock_transient.png)

The plots come from the same CI run, drawn by `doc/plots/make_plots.py`.

Every figure comes from the transistor schematics (pre-layout, ideal resistors
and capacitors with the corner's spread, 0.15 fF on every internal net,
junction areas on every device) unless it says model. Nothing here comes from
an extracted layout. The model and the logic are not built yet, so every model
row is open. The list of open rows, with their reasons, is `signoff/pending`.

## Setting up and running

You need the tools that this machine provides: ngspice 45 with the ASAP7 kit
under `$PDK_ROOT`, g++ (C++17) and make, and `signoff`, the project's sign-off
command. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make signoff` | builds the measurement programs and runs `signoff run signoff/seiquad.toml`, every bench at every corner |
| `make test` | builds and runs the measurement programs' tests, ending in a line `N passed, N failed` |

While designing, `make ring`, `make search` or `make loop` runs one bench at
one corner (`CORNER=ss_hot`, default tt), and `make plots` redraws the
datasheet plots from the last tt runs (it needs matplotlib).

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| ring | the ring loaded by the Miller divider and a copy of the TSPC clock input, free-running with SEL low, every band at vref_lo, vmid and vref_hi | f_low_ghz, f_high_ghz, overlap_min_pct |
| search | ring, Miller, CML divider, buffers and TSPC divider free-running at every band with VCTRL on the bias block's vmid | band_miscounts |
| loop | the band nearest 6.4 GHz at vmid, its tuning fit, then the whole transistor deck of `blocks/mdll_top.sp` started in lock | held_cycles, period_error_pp_ps, power_mw |

The whole transistor loop costs about 28 s of CPU per nanosecond at a 1 ps
step (a 1 ns run of the top level at tt). The 12-cycle transistor run of the
loop bench took 899 s at tt (31 ns of simulated time), about 75 s a reference cycle, so ten
cycles take about 12.5 minutes and a 40-cycle settling run would take about
50 minutes a corner, beyond the 25 minutes that the plan allows. The loop bench therefore uses
the two-run form: its transistor part starts in lock (VCTRL set from the ring's
measured tuning 5 ps of error away from lock, the first reference edge 5 ps
ahead of the replaced edge) and runs 12 reference cycles. The settling part,
with a behavioural ring and dividers fitted at the corner around the
transistor PFD, arbiter, pump and bias, is in `benches/settle.sh`. One run of it
at tt settled from a 20 ps error within the 8 ps lock window in 7 cycles
(G of 0.155) and held the last 34 cycles, but at 26 minutes a corner it is
not yet part of the loop bench, and the pending list says so.

Lock means an injected error within 8 ps (the lock window of the PFD's wide
flag) in every one of the trailing reference cycles. In the tt run the errors
were 5.7, 7.4, 3.9, 5.9, 3.2, 4.6, 2.7, 3.4, 2.2, 2.5, 1.8, 1.8 and 1.3 ps, with
16 ring periods in every reference period.

## Repository

| Folder | Contents |
|---|---|
| `blocks/` | one hand-written SPICE subcircuit a block, and `mdll_top.sp` that connects them |
| `benches/` | the command benches (`ring.sh`, `search.sh`, `loop.sh`), the behavioural loop and the blocks' development decks |
| `measure/` | C++17 programs that turn ngspice output into figures, each with its own test executable |
| `model/`, `rtl/` | the loop model and the logic, not built yet |
| `tests/` | `cases/` (inputs written here), `fixtures/` (inputs taken from elsewhere), `faults/` (planted bugs) |
| `doc/` | datasheet, design notes, design review, logic description, plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
