A 10-bit SAR conversion of a slow ramp was run on the real-number model of the comparator with the parameters that the model bench fitted at tt (`signoff sim signoff/comparator.toml model --corner tt`, run by the same target), from `make sar-record` of 2026-12-25 06:01 UTC on commit 84dcd13 with local changes. The testbench (model/sar_bench.sv) converts 66560 ramp steps of 0.0156 LSB from 10 bits of 0.9766 mV (1000 mV differential full scale), 11 clock cycles a conversion at 20 MHz, in bursts of 16 conversions with 2 us of power-down between them, so every burst starts from a held-bias wake-up of the sequencer RTL.

| Parameter of the model at tt | Value |
|---|---|
| t0 | 0.9543 ns |
| tau | 16.94 ps |
| v0 | 1 mV |
| offset sigma | 2.999 mV |
| noise | 0.1665 mV rms |
| seed | 1 |

| Result | Value |
|---|---|
| Worst DNL | -0.203 LSB at code 640 |
| Worst INL | +0.184 LSB at code 368 |
| Missing codes | 0 |
| Offset (first transition against the ideal one) | +0.09 LSB |
| Gain error, endpoint | -0.0076 % |
| Code error against the ideal converter, median | +0 LSB |
| Conversions more than 1 LSB from that median error | 0 of 66560 |
| Conversions with ready low during a decision | 0 |

DNL and INL use the endpoint fit, with each transition level taken from the number of ramp steps below it. The offset is the single draw of the model's offset from its sigma with the seed above, so it moves every code by the same amount and does not enter the DNL or INL. What is left in them is the comparator noise, sampled afresh at each decision, and the resolution of the ramp (0.0156 LSB). A decision is lost, and out holds, only where the decision time passes the half clock period, below 1e-616 mV of input with these parameters.

This record covers the comparator alone. The DAC is an ideal binary-weighted array, and the record includes no capacitor mismatch, kT/C noise, sampling switch, reference settling or input source, and no transistor simulation. The model carries no hysteresis or memory from one decision to the next. Inside the input timing window the drawn core has none to speak of either, because its equaliser starts every input from zero difference (memory_ps of the model bench), and the transistor SAR bench checks three conversions on the drawn core at every corner (row sar_errors).
