# mocshuntsar datasheet

mocshuntsar is a 10-bit differential SAR ADC hard macro on IHP SG13G2. It digitises the voltage
across an on-chip 10 mΩ metal shunt that carries up to ±4 A. Its reference is ΔVBE of two npn13G2
at a current-density ratio of 8, about 53.7 mV at 27 °C. Both ΔVBE and the shunt's resistance are
proportional to absolute temperature, so the shunt's TCR (0.335 %/°C) cancels and the code stays
proportional to the current from −40 to 85 °C with no temperature sensor and no correction logic.
One conversion takes 12 cycles of a 1 MHz clock.

The code is offset binary:

    code = 512 + 512 (INP − INN) / VREF

At 27 °C one LSB is VREF/512, about 105 µV at the input or about 10.5 mA in the shunt, and ±4 A
reads as codes 131 to 892 (74 % of full scale). A positive current (INP above INN) gives codes
above 512.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDA | supply | 3.0–3.6 V | reference, reference buffers, preamplifier |
| VDDD | supply | 1.08–1.32 V | latch, DAC switch drive, logic |
| VSS | supply | 0 V | ground; the shunt's low end may sit 0–0.2 V above it |
| INP, INN | input | analog | Kelvin sense of the shunt, common mode 0–0.2 V, INP − INN > 0 for positive current |
| CLK | input | VDDD | 1 MHz conversion clock |
| PD | input | VDDD | 1 turns every bias off (start-up included), holds the logic in reset and clears DOUT |
| DOUT[9:0] | output | VDDD | last code, offset binary; reads 0 while PD is 1 and after the release until the first DRDY |
| DRDY | output | VDDD | high for one CLK period with each new code; none before the first real code after PD |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 3.0 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | −40 | 27 | 85 | °C |
| CLK frequency | | 1 | | MHz |
| Cycles a conversion | | 12 | | CLK |
| Shunt current | −4 | | 4 | A |
| Input common mode (INP, INN) | 0 | | 0.2 | V |

## Power-up and power-down

You must hold PD at 1 until both supplies are in range, and set it to 1 again whenever either
supply leaves its range, because the logic has no power-on reset of its own. If VDDD is lost while
the macro converts, the macro reads power-down by itself and turns its bias off.

PD is synchronised to CLK by two flip-flops. The first conversion starts five CLK cycles after the
logic leaves reset, and its code comes with the first DRDY, about 19 µs after the release. Every
DRDY after the release carries a real code.

## Placement of the shunt and the reference core

The reference core must sit under or directly beside the shunt, so that both are at the same
temperature. The cancellation of the shunt's TCR holds only when ΔVBE is taken at the shunt's
temperature. A shunt warmer than the core reads as a gain error of about +0.335 % for each °C of
difference at 27 °C (the model, with the shunt 1 °C above the core: 0.335 %/°C at each corner of
the run below). The shunt's law gives 0.43 %/°C at −40 °C and 0.28 %/°C at 85 °C. At 4 A the shunt dissipates 160 mW,
so its self-heating must reach the core too. The gain drift in the table below was simulated with
the shunt and the core at one temperature, and it does not include this error.

## Electrical characteristics

Every figure below is from the whole CI run of commit d99b2cd (2026-12-21). Min and Max are the least and greatest over the corners or the
mismatch samples named in the conditions, and Typ is the typical corner. A figure from one corner
other than typ stands in the column of its limit. The corners are typ (tt,
1.2 V and 3.3 V, 27 °C), slow (ss, 1.08 V and 3.0 V, −40 °C, worst-case passives and npn13G2) and
fast (ff, 1.32 V and 3.6 V, 85 °C, best-case passives and npn13G2). The mismatch samples are ten
fixed-seed samples at the typical corner. Gain drift and offset are magnitudes, the worst over
−40, 27 and 85 °C in each run.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | From | Run |
|---|---|---|---|---|---|---|---|---|
| Gain drift after the 27 °C gain correction | corners, −40 to 85 °C | 0.112 | 0.144 | 0.171 | ≤ 1.5 | % | schematic, core extracted | `drift` typ, slow, fast |
| Gain drift after the 27 °C gain correction | mismatch samples, −40 to 85 °C | 0.111 |  | 0.348 | ≤ 1.5 | % | schematic, core extracted | `drift` samples 1–10 |
| Gain drift after the 27 °C gain correction, from the codes alone | corners, −40 to 85 °C | 0 | 0 | 0.265 | ≤ 1.5 | % | schematic, core extracted | `drift` typ, slow, fast |
| Input-referred noise, estimate | corners at 85 °C | 47.3 | 49.2 | 51.6 | ≤ 70 | µV | schematic | `noise` typ, slow, fast |
| Input-referred noise at +4 A with the reference's noise, estimate | corners at 85 °C | 67.1 | 69.8 | 72.9 | ≤ 70 | µV | schematic | `noise` typ, slow, fast |
| Offset before trim | corners | 10.0 | 10.0 | 10.0 | ≤ 2000 | µV | schematic, core extracted | `offset` typ, slow, fast |
| Offset before trim | mismatch samples | 30.0 |  | 430 | ≤ 2000 | µV | schematic, core extracted | `offset` samples 1–10 |
| Offset after the 27 °C zero-current reading | corners | 18.4 | 22.9 | 22.9 | ≤ 400 | µV | schematic, core extracted | `offset` typ, slow, fast |
| Offset after the 27 °C zero-current reading | mismatch samples | 14.4 |  | 186 | ≤ 400 | µV | schematic, core extracted | `offset` samples 1–10 |
| Code at +4 A less 512 + 512 (INP − INN)/VREF | typ corner |  | −1.20 |  | −2 to 2 (typ) | LSB | schematic, core extracted | `typ` typ |
| Wake-up, PD release to the first code within 2 LSB of its settled value | corners, both supply orders | 19.0 | 19.0 | 19.0 | ≤ 25 | µs | schematic, core extracted | `wake` typ, slow, fast |
| Active power, both supplies, converting | typ corner |  | 377 |  | ≤ 450 (typ) | µW | schematic, core extracted | `typ` typ |
| Active power, both supplies, converting | slow corner |  |  | 209 | not judged at slow | µW | schematic, core extracted | `signoff sim signoff/mocshuntsar.toml typ --corner slow` at commit 38fa05b with the Yosys cells (VDDA 68.6 uA at 3.0 V and -40 C) |
| Active power, both supplies, converting | fast corner |  |  | 634 | not judged at fast | µW | schematic, core extracted | `signoff sim signoff/mocshuntsar.toml typ --corner fast` at commit 38fa05b with the Yosys cells (VDDA 174.3 uA at 3.6 V and 85 C) |
| Power-down current, both supplies | fast corner at 85 °C, PD = 1, worst clock state below |  |  | 1.50 | ≤ 2 (fast) | µA | schematic, core extracted | `pd` fast |
| Power-down current, both supplies | fast corner at 85 °C, PD = 1, CLK stopped high |  |  | 1.36 | ≤ 2 (fast) | µA | schematic, core extracted | `pd` fast |
| Power-down current, both supplies | fast corner at 85 °C, PD = 1, CLK stopped low |  |  | 1.37 | ≤ 2 (fast) | µA | schematic, core extracted | `pd` fast |
| Power-down current, both supplies | fast corner at 85 °C, PD = 1, CLK running at 1 MHz |  |  | 1.50 | ≤ 2 (fast) | µA | schematic, core extracted | `pd` fast |
| VDDA current with VDDD at 0 V | corners, worst of −40, 27 and 85 °C | 0.000242 | 0.000440 | 0.00151 | ≤ 2 | µA | schematic, core extracted | `pd_vddd` typ, slow, fast |
| Highest npn13G2 collector voltage | corners at VDDA = 3.6 V | 0.739 | 0.876 | 1.01 | ≤ 1.5 | V | schematic, core extracted | `collector` typ, slow, fast |
| Model gain drift less transistor gain drift | corners | 0.0135 | 0.0273 | 0.0854 | ≤ 0.3 | pp | model | `model` typ, slow, fast |
| SNDR | 27 °C |  | 54.3 |  | ≥ 54 (typ), stretch | dB | model | `model` typ |
| INL | typ corner |  | 0.296 |  | ≤ 1 (typ), stretch | LSB | model | `model` typ |
| INL from the DAC's capacitor mismatch alone, noise off | mismatch samples | 0.0438 |  | 0.167 | ≤ 1 (typ) | LSB | model | `model_mismatch` samples 1–10 |

The From column says whether a figure comes from the model, the schematic or an extracted layout.
Every bench that holds the reference core (ptat_core) simulates it from its layout extraction and
every other block as transistors from its schematic: such a figure reads "schematic, core
extracted". The noise estimate holds no core and reads "schematic". Run gives the bench and its run
folders. You can repeat a single figure with `signoff sim signoff/mocshuntsar.toml BENCH --corner
CORNER`.

Note the following about the figures:

- The noise is an estimate from .noise of the preamplifier and latch plus the DAC's kT/C, because
  ngspice has no periodic noise analysis. Each decision compares the held input with the fraction
  |code − 512|/512 of VREF, so the reference's noise adds in proportion to the current. The row at
  +4 A adds .noise of the reference chain as placed (core, buffers on C_dec, the DAC at the +4 A
  code, the preamplifier's input pole), and the plot below gives the noise against the current.
- Three rows are not met in this run and stand on signoff/pending: the noise at +4 A at the fast
  corner, and, with the core at the buffers' input, the reference buffers' phase margin at fast and
  their settling after a kick at slow (see the README's results).
- The offset bench finds the threshold by a search that ends in a 20 µV bracket. At the corners the
  offset before trim (10 µV) means that the threshold lies within 10 µV of zero, and the offset after
  trim is that bracket carried through. These figures are bounds, not measurements.
- Active power is judged at the typical corner. The slow and fast figures come from the same bench
  run at those corners, outside the whole run (the Run column names it), with the logic as the
  synthesised cells before routing. The routed cells changed the typical figure by less than 1 µW.
- The model's rows come from the real-number model (the README, section "The model"), whose
  parameters are taken from block runs at the same corner. Its agreement is the largest difference
  between the model's signed gain drift and the transistors' at −40 and 85 °C. SNDR is read from a
  −1 dBFS coherent tone of 8192 conversions and INL from a ramp of 64 conversions a code, both with
  the model's noise on. SNDR and INL are stretch rows.

The table is generated by tools/datasheet.py from the run's values.csv, the locked limits, the
figures in tools/datasheet_added.csv and the template tools/datasheet.md.in. To put in the figures
of a new run, give the run's spec folder and name the run:

    python3 tools/datasheet.py build/signoff/mocshuntsar/spec --run "the CI run of commit C"

## Plots

The plots are made by `make plots` (gnuplot) from the same run's spec folder, which you pass as
`SPEC_DIR=path` when it is not build/signoff/mocshuntsar/spec. Each is from the bench and corners
named beside it.

![Code against shunt current](img/code_vs_current.png)

Code against shunt current at −40, 27 and 85 °C (bench `drift`, typ corner, doc/plots/code_vs_current.tcl).
The codes of the three temperatures lie on one another. The lower panel shows the readings below one
LSB less those at 27 °C, which is where the remaining gain drift shows.

![Gain error against temperature](img/gain_drift.png)

Gain error against temperature after a correction taken at 27 °C and 0 V common mode, at both
common modes (bench `drift`, typ, slow and fast corners and the ten mismatch samples,
doc/plots/gain_drift.tcl). The table's gain drift also takes the correction at 0.2 V.

![Offset before and after trim](img/offset.png)

Offset before trim and after the 27 °C zero-current reading, the worst over temperature and common
mode (bench `offset`, typ, slow and fast corners and the ten mismatch samples, doc/plots/offset.tcl).

![Noise over corners](img/noise.png)

Input-referred noise estimate at 85 °C and its parts (bench `noise`, typ, slow and fast corners,
doc/plots/noise.tcl).

![Noise against current](img/noise_current.png)

Input-referred noise at 85 °C against the shunt current: the estimate at zero input and the reference
chain's noise scaled by |code − 512|/512 (bench `noise`, typ, slow and fast corners,
doc/plots/noise_current.tcl).

![Wake-up](img/wake.png)

DOUT after the PD release with +4 A, both supply orders (bench `wake`, typ, slow and fast corners,
doc/plots/wake.tcl). DOUT reads 0 until the first DRDY, and the points are the codes of the DRDYs in
the record.

![Reference core layout](img/ptat_core_layout.png)

The drawn reference core: nine npn13G2 in a 3 × 3 common centroid with the unit device in the centre,
32 × 35 µm (`make layout-png`).

![Model spectrum](img/model_spectrum.png)

The model's output spectrum at 27 °C, typical corner: a −1 dBFS coherent tone of 65536 conversions
with the noise on (`make model-sndr` at commit 13dd83c, before the model took the reference chain's
noise, doc/plots/spectrum.tcl). That run read SNDR 54.38 dB,
SFDR 89.1 dB and ENOB 8.91 bits. The noise floor is the sampled kT/C, the comparator and the
reference buffers' noise; the DAC's weights come from the drawn capacitor sizes, with no mismatch.

![Model DNL and INL](img/model_inl.png)

The model's DNL and INL at 27 °C, typical corner, from a ramp of 256 conversions a code with the
noise on (`make model-sndr` at commit 13dd83c, doc/plots/inl.tcl). That run read INL 0.25 LSB and DNL 0.14 LSB, with
no missing code.
