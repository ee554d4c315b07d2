# magpie-tap

magpie-tap is a 2 Gb/s NRZ receiver lane for SKY130 at 1.8 V. It sits at the first drop of a
stubless two-drop differential board bus and receives half-rate, with four 1 GHz quadrature
clocks supplied from outside. Its core is a current-integrating DFE whose pre-decision tap (CPRE)
cancels the first post-cursor over the first half of each UI, fed by an early StrongARM on the
opposite path that fires a quarter period before the main one; C1 takes over for the second half
once the main decision has resolved, and C2 and C3 (with sign bits) follow the drop-2 reflection.

```
 PADP/PADN -> mt_term -> mt_ctle -> mt_gca -+-> mt_summer E (CPRE C1 C2 C3) -+-> StrongARM main E  -> SR -+-> mt_hold E -> mt_deser E
   50 ohm/side, ESD     CTLE[2:0]  GAIN[4:0] |                               +-> StrongARM early E -> SR -+   (SEL)
                                  CAL        +-> mt_summer O (CPRE C1 C2 C3) -+-> StrongARM main O  -> SR -+-> mt_hold O -> mt_deser O
                                                                              +-> StrongARM early O -> SR -+
   E taps: CPRE <- early O (return to zero), C1 <- main O (return to zero), C2 <- SR main E, C3 <- hold O; O mirror-wise
   CLK CLKB CLKPRE CLKPREB -> 4 x mt_clkbuf      IBIAS -> mt_bias      CK -> mt_clkdiv -> CK4, WCLK      DOUT[7:0] at 250 MHz
```

## Results

RESULTS_TABLE

Every figure above names the run that printed it. Figures marked "schematic" come from the xschem
schematics with estimated wire loads; nothing here is from an extracted layout yet. The model's
figures are estimates that assume 2 ps rms random jitter and 1.5 mV rms noise at the integrator.
A transistor run of a few hundred bits proves no low error rate: each lane figure gives its bit
count.

## Running it

    make lane CORNER=tt     # netlists, then the whole transistor lane through the channel at one corner
    make test               # netlists, the model's tests, signoff run signoff/rx.toml, then the open items

`make lane` builds a Python environment inside the project (`.venv`, from `requirements.txt`:
numpy, scipy, scikit-rf, matplotlib, pytest) on first use and netlists every leaf cell with
xschem. It then runs the `lane` bench through `signoff sim`, which supplies the corner's models.

Tools: ngspice 45, xschem, Python 3.11, GNU make, and the SKY130 kit under `$PDK_ROOT`. The
sign-off command is `signoff`, which judges every row of `signoff/rx.toml` at the tt, ss and ff
corners. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the list of open items, `signoff/pending`, which `make test` prints.

## Layout of the tree

| folder | contents |
|---|---|
| `cells/` | the thirteen leaf cells as xschem schematics |
| `behav/` | a behavioural view of each leaf (`<cell>_beh`), a design aid that sign-off never simulates |
| `spice/` | `mt_path` (one half-rate path) and `mt_lane` (the receiver), hand-written SPICE |
| `benches/` | ngspice decks, and `lane.py`, the script behind the `model` and `lane` benches |
| `model/` | the channel in scikit-rf, the SPICE ladder generator, and the DFE model |
| `signoff/` | `rx.toml`, the locked `rx.limits.toml`, and `pending` |
| `docs/` | interfaces, the review results, the swap table, failures and plots |
| `doc/` | the design review table |

## Architecture

The plan of record holds, with the review's fixes folded in (edge-triggered hold flops on the
quadrature edges, an SR latch after every StrongARM, both deserialisers capturing both hold flops
on the CLK rise). The port and level contract of every leaf cell is in
[docs/interfaces.md](docs/interfaces.md). Two ports differ from the plan's table:

| cell | plan | here | why |
|---|---|---|---|
| `mt_srlatch` | SB RB Q QB | S R Q QB | it takes the StrongARM's active-high return-to-zero outputs, so the input inverters of the NAND latch sit inside it |
| `mt_deser` | D CK CK2 CK4 Q_0..3 | D CK CK4 Q_0..3 | a four-bit shift register on CK and an output register on CK4 need no CK2 |

The deserialisers' output registers load on CK4's rise, and the word clock WCLK is CK4 inverted,
so DOUT changes on WCLK's fall and is stable around its rise, where the logic will capture it.

The channel is the project's own model of a board trace: each side of the 100 ohm pair is a
50 ohm line (effective permittivity 4.2, loss tangent 0.02, skin resistance 85 ohm/m at 1 GHz).
Segment A is 1178 mm long, which gives exactly 14 dB of insertion loss at 1 GHz matched; segment
B is 60 mm. No compliance with a standard is claimed.

Until the sequencer exists, the model bench picks the tap codes by zero-forcing on the tap weights
it measures at the corner, and the front-end codes are fixed (CTLE 7, GAIN in `benches/lane.py`).
