# frisar datasheet

frisar is a 10-bit, 1 MS/s fully differential SAR ADC in SKY130 for vibration-monitoring sensor chips.
Its main figure is the spurious-free dynamic range of an averaged spectrum, because these chips average
power spectra over long records to find small bearing and gear tones below the carrier. A one-LSB
rectangular dither, coded by a 23-bit Galois LFSR and applied through one dither unit on each side of
the array, makes the quantization error independent of the input, so averaging leaves a flat floor
instead of harmonics.

The IP is the analog core frisar_core (cells/frisar_core.spice) and the logic frisar_logic
(rtl/frisar_logic.sv). The input is sampled on the top plates of a binary-weighted cap_mim_m3_1 array
by two bootstrapped switches, the bottom plates use Vcm-based switching, and a resistively loaded
preamplifier drives a StrongARM latch. The CDAC is drawn and extracted; the other blocks are
schematics.

## Pins

| pin | direction | description |
|---|---|---|
| vinp, vinn | analog in | differential input, common mode 0.8 to 1.0 V, full scale ±vref differential (each side 0.05 to 1.75 V) |
| vref | analog in | 1.5 V reference, about 29 µA mean at 1 MS/s |
| vdd, vss | supply | 1.71 to 1.89 V |
| clk | in | 16 MHz, 50% duty, 16 clocks a conversion |
| rst_n | in | asynchronous assert, synchronous release |
| dither_en | in | dither on when high; asynchronous, synchronised and taken at the start of a conversion |
| dout[9:0] | out | offset binary, mid-scale between 511 and 512 |
| valid | out | high for the clock after each new code |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| vdd | 1.71 | 1.8 | 1.89 | V |
| vref | | 1.5 | | V |
| temperature | −40 | 27 | 85 | °C |
| input common mode | 0.8 | 0.9 | 1.0 | V |
| clock | | 16 | | MHz |
| conversion rate | | 1 | | MS/s |

The locked sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, −40 C, resistors and capacitors
high) and ff_hot (ff, 1.89 V, 85 C, resistors and capacitors low).

## Conversion timing

Every flip-flop takes the rising edge of clk. The comparator evaluates while clk is low and the array
settles in the high half (31 ns).

| cycle | action |
|---|---|
| 15, 0 to 3 | sample high for 312 ns, bottom plates at vcm, dither units at vss; the LFSR advances four shifts at edge 0 |
| 4 | sample falls at edge 4, the sampling instant |
| 5 | apply rises when dither is on; the MSB is decided while clk is low |
| 6 to 14 | bits 8 down to 0 switch at the cycle's rising edge and the next bit is decided |
| 15 | the last decision is registered, dout updates, the array returns to vcm |

valid is high in cycle 0 of the next conversion. The first conversion after reset is not dithered.

RESULTS
