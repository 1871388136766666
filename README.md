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

RESULTS_TABLE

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

LOOP_TEXT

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
