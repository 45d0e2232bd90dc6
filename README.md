# korbist

korbist is a chopper-stabilised, capacitively coupled instrumentation amplifier for a 5 kOhm
Wheatstone bridge on IHP SG13G2. It amplifies a +-10 mV bridge signal by 32, set by the ratio of
cmim capacitors, from a 1.08 to 1.32 V supply over -40 to 125 C on about 12 uW. The bridge signal is
chopped at 5 kHz ahead of the input capacitors, amplified by a fully differential two-stage Miller OTA,
demodulated after it and smoothed by an RC ripple filter, so the OTA's offset and 1/f noise are moved
to 5 kHz.

In test mode the input and output are isolated, the chopper holds one phase, and a Schmitt-trigger
limiter closes a second loop through a small stimulus from a resistor ladder. The channel then runs
as a relaxation oscillator near 200 kHz, whose frequency follows the closed-loop gain and bandwidth.
A tester judges the channel by one count of a window counter (SystemVerilog) in each of four windows:
two chopper phases, each with the NMOS and then the PMOS halves of the input TGs.

```
            TEST, HALF          PHASE, CLK, reset pulses
             |                       |
 INP -[iso]-+-[chop_in]-Cin-+-[OTA]-+-[chop_out]-+-Rf-+-[iso]- OUTP
 INN -[iso]-+-[chop_in]-Cin-+  |  |  +-[chop_out]-+-Rf-+-[iso]- OUTN
            |       Cf||Rps||reset|  |           |   Crf
       [stimulus taps]<--LIM--[Schmitt limiter]<-+ (DP, DN)
                         |
                        OSC -> window counter (rtl/korbist_counter.sv)
 [bias: beta multiplier, start-up, VOCM, pseudo-resistor replica]   [clkgen: phases, resets]
```

## Results

@RESULTS@

## Blocks

| Block | File |
|---|---|
| input chopper, isolation and stimulus TGs | circuits/korbist_chopper_in.spice |
| Cin and Cf array, pseudo-resistors, reset switches | circuits/korbist_capnet.spice |
| two-stage Miller OTA with CMFB and test-mode compensation | circuits/korbist_ota.spice |
| output chopper, ripple filter, output isolation | circuits/korbist_chopper_out.spice |
| Schmitt limiter, stimulus and threshold ladder | circuits/korbist_limiter.spice |
| beta-multiplier bias, start-up, VOCM, replica | circuits/korbist_bias.spice |
| clock phases, test-mode holds, reset pulses | circuits/korbist_clkgen.spice |
| OTA and both choppers (the core to be drawn) | circuits/korbist_core.spice |
| whole channel | circuits/korbist_top.spice |
| window counter | rtl/korbist_counter.sv |

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | bridge outputs, CM near VDD/2, +-10 mV |
| OUTP, OUTN | output | 32 x input around VOCM = VDD/3, about 2 MOhm per side |
| CLK | input | 5 kHz chopping clock, 50% duty |
| TEST | input | 1 selects test mode |
| PHASE | input | chopper phase held in test mode (0 straight, 1 crossed) |
| HALF | input | TG half used in test mode (0 NMOS, 1 PMOS) |
| OSC | output | limiter output, to the window counter |

## Running it

Sign-off needs the `signoff` command, which is installed on the machine image with ngspice 45,
Icarus Verilog 13 and the IHP SG13G2 kit under `$PDK_ROOT`. Only SIGNOFF PASS, the last line of
`signoff run`, is signed off. SIGNOFF OPEN means that everything that failed is on the list of open
items in `signoff/pending`, which CI prints.

On a fresh machine, from the repository's root:

```
make channel CORNER=tt        # whole channel at typical: gain, power, output at +10 mV
make test                     # pytest: measurement code and the window counter in Icarus
```

`make BENCH CORNER=NAME` runs any bench of `signoff/korbist.toml` at one corner, `make signoff` runs
the whole sign-off, and `make mismatch` runs the test mode over ten fixed-seed mismatch samples at
typical and writes `runs/testmode_mismatch.txt`. CI runs `.ci/run`, which installs the Python
packages of `requirements.txt` into a venv, runs `make test` and then `make signoff`, and fails
unless the verdict is PASS or OPEN.
