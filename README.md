# Witsense

Witsense is a hard macro for IHP SG13G2 that turns the di/dt of a digital supply
strap into a differential voltage of 8.0 mV per mA/ns. A top-metal strap over a
spiral forms a mutual inductor (L1 0.50 nH, L2 14.4 nH, K 0.67, M 1.80 nH), so the
spiral carries M·dI/dt. The spiral floats across the inputs of a fully differential
inverting amplifier, which rejects the rail bounce that the spiral picks up as common
mode. Gain and offset are trimmed by pins, and a production-trim procedure sets them.

## 1. Block diagram

The figure shows the signal path. The inductor is a lumped model outside the macro
(bench/harness.spice), shared by every testbench.

```
 vdig -- package -- strap L1 ------------- digital load i(t)
                      |  K
          inp ------ spiral L2, R2 ------ inn
           |                               |
      [ Rin + tapped string ]     [ Rin + tapped string ]   witsense_fbnet
           +-- 32 tap switches --+ +-- 32 tap switches --+
                                 | |
  iref -- witsense_bias ----- witsense_core ------- outp, outn
                              (OTA + CMFB)
  witsense_offset_dac ------- folding nodes
  gain_code[4:0], offset_code[5:0] -- witsense_trim (sg13g2 cells)
```

Each block is one SPICE subcircuit under circuit/. The top level
(circuit/witsense.spice) only connects them.

| Cell | Contents |
|---|---|
| witsense_bias | mirrors from the 10 uA iref, cascode biases from replicas, a separate master for the output stage, a tail replica that sets the folding sinks, and the input-pair replica that sets the DAC unit current |
| witsense_core | PMOS-input folded cascode with NMOS second stages and Miller compensation (witsense_ota), and the CMFB with its start-up branch (witsense_cmfb) |
| witsense_fbnet | input resistors, two logarithmic 32-tap strings, tap switches, input common-mode resistors and lead capacitors, all from one rppd unit |
| witsense_offset_dac | 6-bit steered PMOS current DAC into the folding nodes |
| witsense_trim | 5-to-32 one-hot decoder and DAC bit drivers, synthesised from rtl/witsense_trim.sv onto the kit's standard cells |

## 2. Ports

The macro has the following ports.

| Port | Direction | Description |
|---|---|---|
| avdd, avss | supply | analog supply, 1.08 to 1.32 V |
| iref | input | 10 uA reference current, sunk by the macro |
| inp, inn | analog input | spiral terminals, biased inside near 0.2 V |
| outp, outn | analog output | differential output, common mode near avdd/2 |
| gain_code[4:0] | digital input | gain 3.5 at code 0 to 5.8 at code 31, logarithmic |
| offset_code[5:0] | digital input | offset trim, offset binary |

## 3. Results

The table gives every row of the specification and the project's own rows from one
`signoff run signoff/witsense.toml` at tt, slow, slow_cold and fast, with 20
fixed-seed mismatch samples where a row asks for them. In that run witsense_core
(the OTA and its CMFB) is the extracted layout, capacitance only, and the other
blocks are their schematics; the netlist column says so for each row.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Sensitivity after trim, K 0.55 to 0.80 | 7.76 to 8.24 mV per mA/ns | 7.896 (range 7.896 to 8.092) | slow, K 0.55 | extracted core |
| Bandwidth at code 31, 300 fF loads | at least 100 MHz | 123 MHz | slow | extracted core |
| Differential phase margin, codes 0 and 31 | at least 55 deg | 57.0 deg | fast | extracted core |
| Common-mode phase margin, codes 0 and 31 | at least 50 deg | 52.4 deg | fast | extracted core |
| Linearity over +-300 mV, 1.08 V, -20 C | at most 1 % | 0.0012 % | fast | extracted core |
| Spiral common-mode rejection to 100 MHz | at least 36 dB | 46.6 dB | tt, sample 6 | extracted core |
| Output offset after trim, supply and temperature | at most 8 mV | 6.05 mV (3.5 mV in series); 2.43 mV without | tt, sample 1 | extracted core |
| Power | at most 4.0 mW | 2.28 mW | tt | extracted core |
| Untrimmed sensitivity, code 15 | 7.6 to 8.4 (tt), 7.2 to 8.8 | 7.990 at tt, 7.964 to 8.014 | all corners | extracted core |
| Start-up settling | at most 10 us | 4.42 us | slow | extracted core |
| Input noise 1 to 100 MHz (stretch, .noise estimate) | at most 0.05 mA/ns rms | 0.099, missed | slow | extracted core |
| Supply rejection at 10 MHz (stretch) | at least 46 dB | 44.8 dB, missed | tt, sample 2 | extracted core |
| Tap-ladder gain law (own row) | at most 0.3 % | 0.268 % | slow_cold | schematic (feedback network alone) |
| Tap-ladder gain step (own row) | at most 1.7 % | 1.676 % | slow_cold | schematic (feedback network alone) |
| Saturation margin of every source and cascode (own row) | at least 50 mV | 57.4 mV | slow_cold | extracted core |
| Output common mode from avdd/2 (own row) | at most 20 mV | 14.7 mV | fast | extracted core |
| DC loop gain at code 31 (own row) | at least 200 | 232 | slow | extracted core |
| Common-mode step overshoot, 50 mV (own row) | at most 40 % | 32.9 % | fast | extracted core |

The model is not built yet, so its row stands in signoff/pending with every other
open item. The run ends in SIGNOFF OPEN.

The trim logic's rows came after that run and were measured by `signoff sim` on
their two benches alone. The logic bench runs the RTL and the synthesised kit-cell
netlist in Icarus through all 2048 pairs of gain and offset codes, against the
Python model. The flow bench takes the stock OpenROAD flow through detailed route
and times the extracted layout at the slow and fast corners with a 5 % derate,
against a 5 ns budget from the code pins to the selects and DAC drives. Their
figures are given in the following table.

| Row | Limit | Value | Netlist |
|---|---|---|---|
| Mismatches against the model | 0 | 0 | RTL and kit cells |
| Unknown outputs after power-up | 0 | 0 | RTL and kit cells |
| Routing violations | 0 | 0 | routed |
| Setup slack at slow | at least 0 ns | 3.79 ns | routed, extracted |
| Hold slack at fast | at least 0 ns | 0.116 ns | routed, extracted |

The drawn core, from `make layout`, is below: 24 843 um² (`signoff run
signoff/witsense_core.toml`: DRC clean, LVS matched with 75 devices, the core's own
loop at least 65.2 degrees of margin at the four corners, SIGNOFF PASS).

![witsense_core layout](doc/witsense_core.png)

![Function bench at tt](doc/function_tt.png)

The plot above is the whole-circuit function bench at tt on the schematic (made by
`make demo`). The lower trace rebuilds the strap current by integrating the output at
8.0 mV per mA/ns.

## 4. Use

The main job runs the whole circuit (every analog block as transistors and the
decoder as kit cells) through a square di/dt of +-10 mA/ns at tt, prints the
sensitivity and writes doc/function_tt.png:

    make demo

The tests build the decoder netlist and the gm/ID tables and run the project's own
tests (measurements, trim procedure, netlist writers and a few ngspice runs):

    make test

Both commands install any missing Python package first (section 7), so a fresh
machine needs no set-up step of its own.

The trim logic's bench and its flow can be run alone, in build/logic and
build/flow:

    make logic
    make flow

The crossing corners (supply and temperature ends that the sign-off corners do not
pair, and passives against transistors) are run outside CI, once each, and recorded
in doc/crossings.rst:

    make crossings

## 5. Sign-off

The project needs `signoff`, the sign-off command installed on the development and
CI machines. `make signoff` (or `signoff run signoff/witsense.toml`) runs every
testbench at every corner and holds each figure to the locked limits in
signoff/witsense.limits.toml. Only a run whose last line is SIGNOFF PASS is signed
off. CI (.ci/run) installs what it uses, runs `make test`, then `signoff run` on each
configuration in signoff/, and prints signoff/pending. On a clean clone it took 23
minutes on 8 cores; doc/cpu_time.rst gives each bench's share.

## 6. Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | review findings on the plan, the run that covers each, and its status |
| doc/failures.rst | design failures met and their fixes |
| doc/cpu_time.rst | CPU time of every bench in one whole sign-off run |
| doc/crossings.rst | figures of the shortest benches at the crossing corners, generated by `make crossings` |

## 7. Python packages

The project uses numpy, matplotlib and pytest from PyPI, and the tools of the chip
machine image (ngspice 45, Yosys with read_slang, Icarus Verilog, OpenROAD and
the stock flow under $FLOW_HOME, the IHP SG13G2 kit under $PDK_ROOT). `make deps` runs pip for those of the three packages that do not
import, and leaves the machine alone when all of them do. `make demo`, `make test`
and CI run it first.
