# Error model

The converter's SNDR with mismatch, the supply tone and comparator noise is judged on a Python model (clotiq/model.py), because a transistor record long enough for a clean spectrum at every corner and sample does not fit in CI. The model is built afresh in every run from block simulations of the same netlists at the same corner and mismatch sample, and two benches hold it to the transistors.

## What the model computes

Comparator k decides at sample n on

    vin(t_n - tau_k) + e_kn  >  T_k + g_k * dvrail(t_n - tau_k)

with these parameters, all from block runs of bias, LDO, bank and level shifters:

| Parameter | Meaning | Block run |
|---|---|---|
| T_k | static transition on the regulated rail | slow ramps through a window about each transition (480 V/s, 0.2 mV a point), taken where the first inverter's output meets the first gain stage's |
| g_k | transition per volt of vrail | the same with vref raised by 2 mV, which lifts the rail by 4 mV |
| supply and temperature slopes | transition per volt of avdd and per kelvin | the same at the other end of the avdd range, and 2 K warmer (2 K cooler at 85 C) |
| tau_k | aperture offset, rising and falling, at 2.5 LSB/ns | ramps of 2.5 LSB/ns up and down, output at dvdd/2 against the input crossing T_k |
| alpha_k | growth of tau_k at lower slopes, tau ~ s^-alpha | the same ramps at 0.25 LSB/ns |
| e_kn | input-referred noise, Gaussian, seeded (an estimate) | .noise at each transition with the sparse solver, the first inverter's output noise over its gain |
| I(vin) | the bank's static current | the coarse ramp, through a 0 V ammeter in the bank's supply |
| Z(f), H(f) | rail impedance and avdd-to-vrail | AC with the bank at mid-scale |

The offset used for each comparator is tau_k at the slope with which the input crosses its transition, so on a full-scale sine the end comparators, crossed at under half the peak slope, wait longer than the middle ones. The rail deviation is the bank's current through the rail impedance above DC (the DC part is already in T_k), plus the avdd tone through H(f). The thermometer code goes through the encoder's majority vote, 1-of-n stage and OR tree as in the RTL.

The supply and temperature slopes are printed and kept with the parameters but do not enter the records, since each record runs at one corner. A 20 mV tone on avdd reaches the thresholds through H(f) at 1 MHz, which is what the records carry.

The noise analysis also runs a res_high_po on a current source and compares its output noise with 4kTR. The bench stops unless the ratio lies between 0.8 and 1.25, which shows that the kit's poly resistors make noise in this analysis.

## Records

The model bench (`python3 -m clotiq.model_bench`, bench `model`) drives a coherent sine of 4096 samples with 819 periods (49.99 MHz), at the corner's own full scale (from one LSB below T_1 to one LSB above T_15, as the sine bench sets it), with a 20 mV tone of 16 periods (0.98 MHz) on avdd, and prints sndr_db. It also prints the SNDR without the tone, on the sine bench's own 256-sample grid, and, from a record of 32768 samples, DNL by code density and SNDR with each error term alone (mismatch, rail ripple, noise, skew) and all together. Those give the datasheet's DNL budget.

The model leaves out three things that the transistors have: the bank's switching current on the rail (only its static current is modelled), the comparators' overdrive history near the sine's crest, where a comparator may not trip at all (comparators 01 and 15 at ss_cold in the sine bench), and any change of the offsets' slope law outside the two slopes it is fitted at.

## Holding the model to the transistors

The agreement bench (`python3 -m clotiq.agreement`, bench `agreement`) builds the model from its own block runs and predicts each transition on a rising ramp of 0.025 LSB a clock, T_k + s tau_k(s). It then runs the whole converter, encoder included through d_cosim, on a ramp that moves at that slope in a window of plus or minus 0.25 LSB about each predicted transition and at 0.25 LSB a clock between windows, about 360 clocks in all. A transition is taken halfway between the last sample below a code and the first at or above it, so it is resolved to 0.0125 LSB. At this slope the transitions sit 0.03 to 0.10 LSB above the static ones, and a model without the slope law would miss them by that much.

The sine agreement bench (`python3 -m clotiq.sine_agreement`, bench `sine_agreement`, tt only) runs the sine bench's deck on the whole converter, reads vin at every sampling edge, and drives the model, without noise, with a sine of the same centre, amplitude and phase and the same tone. The difference of the two SNDRs is the project's sndr_model_gap row (1 dB).

## Results

These figures are from the CI run of commit 92bd7f6, with the model's parameters from block runs of the extracted bank, bias, LDO and level shifters as schematics.

| Corner | SNDR, worst of 4 samples | Transition error against the ramp | Aperture offsets, rms | Noise, largest (estimate) |
|---|---|---|---|---|
| tt | 24.06 dB | 0.026 LSB | 186 to 198 ps | 0.016 LSB |
| ss_cold | 22.06 dB | 0.037 LSB | 299 to 335 ps | 0.028 LSB |
| ff_hot | 23.48 dB | 0.027 LSB | 152 to 159 ps | 0.011 LSB |
| sf_hot | 22.80 dB | 0.028 LSB | 200 to 211 ps | 0.013 LSB |
| fs_cold | 23.99 dB | 0.025 LSB | 188 to 201 ps | 0.035 LSB |

At tt the model gives 24.36 dB on the sine bench's own input against 24.23 dB from the transistors, and 215 of the 256 codes are the same. The ss_cold and sf_hot figures miss the 23 dB row. Run with one error term at a time, the model puts almost all of the loss in the aperture offsets, and at ss_cold the growth of each offset at the lower slopes with which a sine crosses the end transitions costs as much as their spread at 2.5 LSB/ns (design failures note, Model SNDR at ss_cold and sf_hot). The model also reproduces the transfer bench's DNL on the same mismatch samples within 0.005 LSB.
