# kalsampleclock

kalsampleclock is a 4.0 GHz integer-N charge-pump PLL for the sampling clock of a high-speed ADC, on IHP SG13G2 at 1.2 V. A 62.5 MHz reference is trimmed for duty cycle and doubled to a 125 MHz comparison rate by a delay-and-XOR doubler, so the loop divides by N = 32 (a CML divide-by-2 and a TSPC divide-by-16). Halving N lowers the N-scaled in-band noise of detector, pump and filter by 6 dB, and the doubled comparison rate costs about 3 dB of pump noise. A tri-state PFD of custom TSPC flops drives a current-steering pump into a passive third-order filter, which tunes an NMOS cross-coupled LC VCO with a 4-bit cap bank. The output leaves through a CML buffer. The control logic `pll_ctrl` runs the band search and the duty trim, detects lock and holds the registers. In standby the pump is held, the filter capacitor is isolated and the VCO and dividers power down, so the codes and the tuning voltage survive for a fast relock.

```
ref_in 62.5M ─► refbuf_trim ─► doubler ─► ref2x 125M ─► pfd ─► cp ─► lpf ─► vtune ─► vco 4.0G ─► cmlbuf ─► clk_out
                   ▲ duty[7:0]                │          ▲ fb                         │ band[3:0]     │
                   │                          ├─► sampler (early_r, early_f, inwin, dn_late)  vtune_window (lo, hi)
                   │                          └─► realign ─► rstb_div, rstb_pfd             │
   pll_ctrl (SystemVerilog) ◄── fb ◄── div16_tspc ◄── cml2cmos ◄── div2_cml ◄──────────────┘
   bias: currents proportional to VDD/R for cp, vco and the CML stages; vpreset and the window thresholds
```

The blocks, their ports and their connections are listed in `doc/blocks.md`, and the logic's ports, registers and sequence in `doc/registers.md`. Each analog block is one hand-written SPICE subcircuit in `analog/` with its own testbench in `benches/`. `analog/pll.sp` holds two levels: `pll`, the loop that the loop benches simulate, with its resets as ports and the calibration front ends as input loads, and `kalsampleclock`, the analog top level with the sampler, the window comparators and realign. The logic is in `rtl/`, its testbench in `tb/`, and the phase-domain model in `model/`.

## Results

@RESULTS@

## Benches and run time

Each bench writes its own decks and runs ngspice with one thread a run, at most two runs at a time, one folder a run. `make test` runs `signoff run -j 4`, so at most eight ngspice processes run together, and the loop run, which signoff starts first, keeps a core to itself.

@BENCHES@

## Commands

The tests run the unit tests of the measurement code and the model, then the whole sign-off, then print the open items:

    make test

The whole transistor loop at typical, run until settled, and its lock transient in `doc/lock_transient.png`:

    make loop

One bench at one corner, while designing: `make bench BENCH=vco_tune CORNER=ss`. `make plots` redraws the tuning curves at the three corners. `make logic` synthesises `pll_ctrl` with Yosys, checks that it has no latches, and runs its testbench.

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog and Yosys (with `read_slang`), Python 3 with NumPy, SciPy, matplotlib, pytest and cocotb (installed into `build/venv` by the Makefile), and the sign-off command `signoff`. Sign-off holds every figure to the specification's limits at the typical, slow and fast corners. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints.
