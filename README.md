# kalsampleclock

kalsampleclock is a 4.0 GHz integer-N charge-pump PLL for the sampling clock of a high-speed ADC, on IHP SG13G2 at 1.2 V. A 62.5 MHz reference is trimmed for duty cycle and doubled to a 125 MHz comparison rate by a delay-and-XOR doubler, so the loop divides by N = 32 (a CML divide-by-2 and a TSPC divide-by-16). Halving N lowers the N-scaled in-band noise of detector, pump and filter by 6 dB, and the doubled comparison rate costs about 3 dB of pump noise. A tri-state PFD of custom TSPC flops drives a current-steering pump into a passive third-order filter, which tunes an NMOS cross-coupled LC VCO with a 4-bit cap bank. The output leaves through a CML buffer. In standby the filter capacitor is isolated and the VCO and dividers power down, so the codes and the tuning voltage survive for a fast relock.

```
ref_in 62.5M ─► refbuf_trim ─► doubler ─► ref2x 125M ─► pfd ─► cp ─► lpf ─► vtune ─► vco 4.0G ─► cmlbuf ─► clk_out
                   ▲ duty[7:0]                          ▲ fb                         │ band[3:0]
                   │                                    └── div16_tspc ◄── cml2cmos ◄── div2_cml
   bias: currents proportional to VDD/R for cp, vco and the CML stages; vpreset and the window thresholds
```

The blocks, their ports and their connections are listed in `doc/blocks.md`, and the top level is `analog/pll.sp`. Each block is one hand-written SPICE subcircuit in `analog/` with its own testbench in `benches/`.

## Results

RESULTS_TABLE

## Commands

The main job runs the whole transistor loop at typical from a preset band and vtune with a phase error, until it has settled, and draws its lock transient into `doc/lock_transient.png`:

    make loop

The tests run the unit tests of the measurement code, then the whole sign-off, then print the open items:

    make test

One bench at one corner, while designing: `make bench BENCH=vco_tune CORNER=ss`. `make plots` redraws the tuning curves.

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy, SciPy, matplotlib and pytest (installed into `build/venv` by the Makefile), and the sign-off command `signoff`. Sign-off holds every figure to the specification's limits at the typical, slow and fast corners. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints.
