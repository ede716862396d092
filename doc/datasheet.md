# namib-sense datasheet

namib-sense is a BJT temperature sensor hard macro for industrial and automotive SoCs on IHP SG13G2.
A core of npn13G2 transistors biased at a 1:8 current ratio gives ΔVBE and VBE0, and a second-order
switched-capacitor incremental delta-sigma modulator converts X = k·ΔVBE/VBE0 in 162 cycles at
fs = 40 kHz. Software turns the 14-bit result into a temperature. After a one-point trim at 30 °C the
error is within ±2.0 °C (3σ) from −40 to 125 °C. The macro draws 6.83 µA at tt 27 °C and 1.20 V,
and 23.42 µA at ff 125 °C and 1.32 V, the highest of the runs at commit 208ddb9 in section 6.1. A
power-down pin removes all but leakage currents.

## 1. Description

The macro is made of five analog blocks, a modulator that joins them, and a controller on its own
logic supply. The blocks are listed below.

| Block | Contents |
|---|---|
| bias | PTAT reference from an npn pair (Q1 and eight Q2) on an rppd resistor, cascoded, with a start-up circuit released by pd and a follower that drives the common-mode level vcm |
| core | Nine PMOS sources of 3 I_u each, QA and QB of 8 npn13G2 each in a common centroid inside a dummy ring, 18 dynamic element matching gates and 4 sense gates (four-wire) |
| int1 | Folded-cascode OTA1 with gain boost, input and output choppers and SC common-mode feedback, Cs of 12 Cu, Cfb of 2 or 4 Cu, Cint1 of 16 or 32 Cu |
| int2 | Single-stage OTA2 with SC common-mode feedback, C2in of 1 Cu and Cint2 of 4 Cu |
| cmp | StrongARM comparator with an SR latch, reset at the start of each conversion |
| controller | Slot sequencer, DEM pointer, swap and chop, sub-range decision and CoI² accumulator, in an always-on part and a part on a switched rail |

In each cycle int1 integrates Cs·ΔVBE and, when the previous decision was 1, subtracts Cfb·VBE0, so
the density of ones is X = k·ΔVBE/VBE0 with k = Cs/Cfb. The 162 decisions are weighted by
wₙ = 163 − n and summed into D, so that X = D/13203. The unit that feeds the one-unit transistor
rotates through all nine units, QA and QB swap roles, and OTA1 is chopped, each in a sequence that
cancels its error to first order over the weighted conversion.

The range is chosen in a DECIDE phase of four cycles before each conversion. int1 integrates
48 Cu·ΔVBE − 6 Cu·VBE0 with forced feedback 1, 0, 1, 1, and k2 = 3 is taken when the result is
positive, which is where 8·ΔVBE exceeds VBE0. Otherwise k1 = 6 is used. On the typical table of the
decoder fit this crossing lies between 80 and 95 °C, and in the model runs of section 5 every sample
took k1 up to 75 °C and k2 from 100 °C.

## 2. Pins and timing

### 2.1 Pins

The ports of `namib_sense` are listed below. data is a bus of 14 outputs, d0 to d13 in the netlist.

| Pin | Direction | Description |
|---|---|---|
| vdda | supply | Analog supply, 1.08 to 1.32 V |
| vddd | supply | Logic supply, equal to vdda |
| vss | ground | Common ground |
| clk | input | 640 kHz slot clock, 16 slots to each 40 kHz modulator cycle |
| pd | input | Power-down, active high and asynchronous. It must be high while the supplies come up, because there is no power-on reset |
| data[13:0] | output | D of the last conversion, X = D/13203 |
| krange | output | Range of the last conversion, 0 for k1 = 6 and 1 for k2 = 3 |
| valid | output | High from the end of the first conversion after pd falls, low in power-down |
| busy | output | High during DECIDE and CONVERT |

### 2.2 Conversion timing

Once pd has fallen the controller runs WAKE once and then repeats DECIDE, CONVERT and DONE without a
request. The phases are given below in clock periods and in time at 640 kHz.

| Phase | Length | Time | busy | Notes |
|---|---|---|---|---|
| pd release | 2 clock edges | 1.6 to 3.1 µs | low | pd is synchronised in two flops while the logic rail comes up behind its header |
| WAKE | 24 slots | 37.5 µs | low | Bias, core and both CMFB loops settle, integrators held in reset |
| DECIDE | 4 cycles | 100 µs | high | Range decision |
| CONVERT | 162 cycles | 4.050 ms | high | One conversion |
| DONE | 1 cycle | 25 µs | low | data, krange and valid are loaded at the clock edge where busy falls |

A conversion takes 4.150 ms with busy high, and one result follows another every 4.175 ms. data and
krange hold from the edge where busy falls until the same edge one conversion later, so a reader on
another clock should synchronise the falling edge of busy and read within the next 4.1 ms. The first
conversion starts 39.5 µs after pd falls in the runs of the wake bench (40.2 µs in one run repeated
with pd released at another point of the clock period, section 7), and its
result is valid about 4.19 ms after pd falls.

### 2.3 Power-down

pd acts at once on the analog part, whether the clock runs or not. The bias, the core and both OTAs
are cut at their top, and the controller's switched rail is cut by its header, so only the pd
synchroniser, the header driver and the output isolation stay powered. In power-down every output is
held low and the last result is lost. The bias starts again on each release of pd (section 7.2).

### 2.4 Reading a result

Software converts D and krange to a temperature with the nominal constants, and one trim constant α
is kept for each part.

    X = D / 13203
    μ = α0·X / (α·X + k)               k = 6 when krange = 0, k = 3 when krange = 1
    T = A·μ + B + c0·u² + c1·u³        u = μ − μ_ref

The constants below are fitted once on the extracted core at the typical corner without mismatch
(`model/fit_constants.py`) and are kept in `model/namib/constants.json`.

<!-- gen:constants:begin -->
| Constant | Value |
|---|---|
| α0 | 8.6659391 |
| A (°C) | 706.40596 |
| B (°C) | −276.83321 |
| μ_ref | 0.45205339 |
| c0 (°C) | 0.000194739 |
| c1 (°C) | 7.04031 |
| Largest fit residual (°C) | 0.0368 |
<!-- gen:constants:end -->

Untrimmed, α = α0. To trim, one conversion X30 is taken with the part at 30 °C, μ* is found from the
constants so that T(μ*) = 30 °C, and α = α0/μ* − k/X30 with the k of that conversion. α enters the
denominator only, so a PTAT error of VBE0 (the spread of emitter area) cancels exactly.

## 3. Operating conditions

Every row is judged at the three corners below, each with the logic supply equal to the analog one. A
row's own temperatures replace the corner's temperature where it gives them.

| Corner | MOS | Supply | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| tt | typical | 1.20 V | 27 °C | typical |
| ss | slow | 1.08 V | −40 °C | wcs |
| ff | fast | 1.32 V | 125 °C | bcs |

The junction temperature range is −40 to 125 °C. The npn13G2 model card is fitted for VBE from 0.65
to 0.96 V. On the typical table of the decoder fit VBE0 falls below 0.65 V between −10 and 5 °C, and
the one-unit VBE between −40 and −25 °C, so figures above those temperatures rest on the card's
extrapolation.

## 4. Results against the specification

<!-- gen:run:begin -->
The figures of sections 4 to 8 come from `signoff run signoff/namib.toml` of 2026-12-22 02:45 UTC at commit 208ddb9 (verdict **SIGNOFF OPEN**), unless a table names another run. In that run the lock check gave pass, and the planted faults were caught: ctrl_dem_no_swap (by spec:ctrl_bench), r1_wrong_resistor (by spec:model_nominal), startup_switch_pdb (by spec:bias_startup).
<!-- gen:run:end -->

The locked rows of the specification are given below with their worst value, the place of that value
and the margin to the nearest limit (negative where a row is missed). The Source column says whether
the figure comes from the Python model fed by block simulations or from a transistor transient, and
which core was simulated. The extracted core is the drawn core with capacitance only. The bias, the
OTAs and the comparator are schematics in every bench, which is why signoff reports each row as met or
missed "on the schematic".

<!-- gen:locked:begin -->
| Row | Figure | Limit | Worst | Unit | Where (worst) | Margin | Source | Status |
|---|---|---|---|---|---|---|---|---|
| inaccuracy_trimmed | `model.trimmed_err_c` | ≥ −2 and ≤ 2 | 0.7484 | °C | ff, 125 °C | 1.252 | model, extracted core | met on the schematic |
| inaccuracy_trimmed_stretch (stretch) | `model.trimmed_err_c` | ≥ −1 and ≤ 1 | 0.7484 | °C | ff, 125 °C | 0.2516 | model, extracted core | met on the schematic (stretch) |
| temp_untrimmed | `tb.temp_err_c` | ≥ −5 and ≤ 5 | −2.341 | °C | ss, 125 °C | 2.659 | transistors, extracted core | met on the schematic |
| model_agreement | `tb.mu_model_err` | ≤ 0.002 | 0.000243 | – | ss, −40 °C | 0.001757 | transistors, extracted core | met on the schematic |
| resolution | `resolution.res_est_mk` | ≤ 50 | 27.23 | mK rms | ss, −40 °C | 22.77 | model (noise estimate), extracted core | met on the schematic |
| resolution_stretch (stretch) | `resolution.res_est_mk` | ≤ 25 | 27.23 | mK rms | ss, −40 °C | −2.231 | model (noise estimate), extracted core | missed on the schematic (stretch) |
| active_current | `iact.i_active_ua` | ≤ 10 | 6.825 | µA | tt, 27 °C | 3.175 | transistors, extracted core | met on the schematic |
| powerdown_current | `ipd.i_pd_ua` | ≤ 2 | 1.631 | µA | ff, 125 °C | 0.3693 | transistors, extracted core | met on the schematic |
| wakeup | `wake.t_wake_us` | ≤ 50 | 40.17 | µs | ss, −40 °C | 9.831 | transistors, extracted core | met on the schematic |
| ota1_phase_margin | `ota1_pm.pm_deg` | ≥ 60 | 101.3 | ° | ff | 41.26 | transistors, extracted core | met on the schematic |
| works_typical | `tb.temp_err_c` | ≥ −5 and ≤ 5 | 0.07 | °C | tt, 27 °C | 4.93 | transistors, extracted core | met on the schematic |
| ota2_phase_margin | `ota2_pm.pm_deg` | ≥ 60 | 135 | ° | tt | 75.01 | transistors | met on the schematic |
| bias_startup | `startup.t_settle_us` | ≤ 20 | 14.54 | µs | tt, −40 °C | 5.458 | transistors, extracted core | met on the schematic |
| ctrl_bench | `ctrl_rtl.failures` | ≤ 0 | 0 | – | tt | 0 | RTL simulation | met |
| ctrl_reset | `ctrl_rtl.reset_unknowns` | ≤ 0 | 0 | – | tt | 0 | RTL simulation | met |
| ctrl_route | `ctrl_flow.route_violations` | ≤ 0 | 0 | – | tt | 0 | OpenROAD flow | met |
| ctrl_setup_slack | `ctrl_flow.setup_slack_ns` | ≥ 0 | 341.8 | ns | tt | 341.8 | OpenROAD flow | met |
| ctrl_hold_slack | `ctrl_flow.hold_slack_ns` | ≥ 0 | 0.124 | ns | tt | 0.124 | OpenROAD flow | met |
<!-- gen:locked:end -->

The project adds the rows below for the logic rail, the supply sensitivity, the settling at the first
conversion, the start-up, the stability of the local loops in the OTAs, a conversion with inserted
errors and the nominal circuit in the model.

<!-- gen:own:begin -->
| Row | Figure | Limit | Worst | Unit | Where (worst) | Margin | Source | Status |
|---|---|---|---|---|---|---|---|---|
| active_current_hot | `iact.i_active_ua` | ≤ 10 | 12.1 | µA | tt, 125 °C, 1.32 V | −2.101 | transistors, extracted core | missed on the schematic |
| rail_min | `rail.vddl_min_v` | ≥ 0.97 | 1.004 | V | ss, −40 °C | 0.0336 | transistors, extracted core | met on the schematic |
| supply_sensitivity | `supply.supply_c_per_v` | ≥ −1 and ≤ 1 | −0.5875 | °C/V | ff | 0.4125 | model, extracted core | met on the schematic |
| wake_dvbe_settled | `wake.dvbe_err_uv` | ≤ 20 | 15.6 | µV | ff, 125 °C | 4.4 | transistors, extracted core | met on the schematic |
| wake_vbe0_settled | `wake.vbe0_err_mv` | ≤ 1 | 0.016 | mV | ss, 125 °C | 0.984 | transistors, extracted core | met on the schematic |
| wake_cm1_settled | `wake.cm1_err_mv` | ≤ 10 | 1.331 | mV | ss, 125 °C | 8.669 | transistors, extracted core | met on the schematic |
| wake_cm2_settled | `wake.cm2_err_mv` | ≤ 10 | 2.526 | mV | ff, 125 °C | 7.474 | transistors, extracted core | met on the schematic |
| startup_node_low | `startup.z_mv` | ≤ 50 | 7.82 | mV | ff, −40 °C | 42.18 | transistors, extracted core | met on the schematic |
| wake_vcm_settled | `wake.vcm_err_mv` | ≤ 2 | 0.559 | mV | ff, 125 °C | 1.441 | transistors, extracted core | met on the schematic |
| ota1_boost_overshoot | `ota_steps.ota1_boost_overshoot_pct` | ≤ 10 | 0.07287 | % | tt | 9.927 | transistors | met on the schematic |
| ota1_boost_settle | `ota_steps.ota1_boost_settle_us` | ≤ 2 | 1.226 | µs | ss | 0.7739 | transistors | met on the schematic |
| cmfb1_overshoot | `ota_steps.cmfb1_overshoot_pct` | ≤ 10 | 2.607 | % | ff | 7.393 | transistors | met on the schematic |
| cmfb1_settle | `ota_steps.cmfb1_settle_us` | ≤ 250 | 138.3 | µs | tt | 111.7 | transistors | met on the schematic |
| cmfb2_overshoot | `ota_steps.cmfb2_overshoot_pct` | ≤ 10 | 2.79 | % | tt | 7.21 | transistors | met on the schematic |
| cmfb2_settle | `ota_steps.cmfb2_settle_us` | ≤ 250 | 163.3 | µs | tt | 86.72 | transistors | met on the schematic |
| tb_inserted_errors | `tb_err.temp_err_c` | ≥ −5 and ≤ 5 | 0.12 | °C | tt, 27 °C | 4.88 | transistors, extracted core | met on the schematic |
| tb_inserted_agreement | `tb_err.mu_model_err` | ≤ 0.002 | 0.0001 | – | tt, 27 °C | 0.001929 | transistors, extracted core | met on the schematic |
| model_nominal | `model.trimmed_err_c` | ≥ −2 and ≤ 2 | 0.2905 | °C | ff, 125 °C | 1.71 | model, extracted core | met on the schematic |
<!-- gen:own:end -->

## 5. Accuracy

### 5.1 Error after trim

The error after the one-point trim comes from the `model` bench. Each run simulates the bias, the
extracted core, both OTAs and the capacitor arrays at 30 °C and at the run's temperature for one of
40 fixed-seed mismatch samples, runs the modulator model over the 162 cycles at both temperatures,
trims α at 30 °C and decodes. The error of each sample is plotted below with the mean and the mean
± 3σ, which the row `inaccuracy_trimmed` holds within ±2 °C.

![Error after trim against temperature](trimmed_error.png)

The mean and 3σ over the 40 samples are given below in °C.

<!-- gen:trimmed:begin -->
| T (°C) | tt mean | tt 3σ | ss mean | ss 3σ | ff mean | ff 3σ |
|---|---|---|---|---|---|---|
| −40 | 0.023 | 0.140 | −0.021 | 0.111 | 0.025 | 0.137 |
| −20 | 0.022 | 0.112 | −0.011 | 0.090 | 0.019 | 0.132 |
| 0 | 0.017 | 0.127 | −0.003 | 0.083 | 0.004 | 0.096 |
| 15 | 0.008 | 0.116 | −0.001 | 0.092 | −0.001 | 0.079 |
| 50 | 0.013 | 0.114 | −0.006 | 0.108 | 0.004 | 0.107 |
| 75 | 0.023 | 0.138 | −0.011 | 0.115 | 0.030 | 0.127 |
| 100 | 0.117 | 0.286 | 0.078 | 0.251 | 0.163 | 0.318 |
| 125 | 0.152 | 0.303 | 0.134 | 0.320 | 0.299 | 0.450 |
<!-- gen:trimmed:end -->

The mean error stays within ±0.3 °C at every point, with the decoder constants fitted on the
extracted core. The spread (3σ) stays below 0.15 °C up to 75 °C and rises to 0.25-0.45 °C in k2 at
100 and 125 °C, where the capacitor term is largest, because the trim is taken in k1 and leaves the
ratio of the two ranges' feedback capacitors untrimmed. Mean ± 3σ therefore comes closest to the
limits at ff 125 °C (0.75 °C). The bias's unit current is set by an npn pair, whose mismatch moves
VBE0 in proportion to the absolute temperature, so the trim removes it (doc/notes/biascore.md,
section 5).

### 5.2 Error budget

The model itemises each trimmed error. The front-end term is the error of an ideal loop fed with the
simulated ΔVBE and VBE0 of the 18 DEM states and the measured capacitors, trimmed the same way, and
the capacitor term is the part of it that goes away with ideal capacitor ratios. The loop term is the
rest of the trimmed error (finite OTA gain, OTA1's offset and the quantisation of one conversion),
with the gain and offset terms the parts that go away with infinite gain and no offset. The terms
are given below at the worst point of `inaccuracy_trimmed`, together with the largest mean and the
largest 3σ of each term over the 24 points of the row.

<!-- gen:budget:begin -->
| Term (°C) | Mean at ff, 125 °C | 3σ at ff, 125 °C | Largest mean (where) | Largest 3σ (where) |
|---|---|---|---|---|
| Front end: ΔVBE, VBE0 and the measured capacitors, ideal loop | 0.301 | 0.457 | 0.301 (ff, 125 °C) | 0.457 (ff, 125 °C) |
| of which the capacitor ratios | 0.003 | 0.306 | 0.024 (tt, 100 °C) | 0.321 (ff, 100 °C) |
| Loop and quantisation | −0.002 | 0.164 | 0.018 (ss, 100 °C) | 0.206 (ff, 100 °C) |
| of which the OTAs' finite gain | 0.005 | 0.123 | 0.011 (tt, 100 °C) | 0.123 (ff, 125 °C) |
| of which OTA1's offset | 0.001 | 0.164 | 0.007 (ss, 75 °C) | 0.164 (ff, 125 °C) |
| Trimmed error | 0.299 | 0.450 | 0.299 (ff, 125 °C) | 0.450 (ff, 125 °C) |
<!-- gen:budget:end -->

The front-end and loop terms add up to the trimmed error. The capacitor, gain and offset terms are
each taken with one non-ideality removed from the whole model, so they do not add exactly to the terms
above them. Note that one conversion's D is an integer, so a term below one LSB of X (about 0.03 °C)
shows as 0 or ±1 LSB in a single sample, and its 3σ over the samples is mostly quantisation.

### 5.3 Error before trim

Before trim the whole macro is simulated on transistors with the controller co-simulated from its RTL,
one DECIDE and one CONVERT at each corner and temperature (`tb` bench, extracted core), and decoded
with the nominal constants. The model runs the same 162 cycles, and its μ must stay within 0.002 of
the transistor result. The plot also gives the model's mean untrimmed error over the 40 samples.

![Error before trim](untrimmed_error.png)

The transistor conversions are given below. The model μ error is the absolute difference between the
model's μ and the transistors' μ for the same conversion.

<!-- gen:untrimmed:begin -->
| Corner | T (°C) | Range | X | Error (°C) | Model μ error |
|---|---|---|---|---|---|
| tt | −40 | k1 | 0.349542 | 0.142 | 0.000193 |
| tt | 27 | k1 | 0.522760 | 0.070 | 0.000107 |
| tt | 125 | k2 | 0.456942 | 0.091 | 0.000041 |
| ss | −40 | k1 | 0.347648 | −0.713 | 0.000243 |
| ss | 27 | k1 | 0.518670 | −1.289 | 0.000179 |
| ss | 125 | k2 | 0.450579 | −2.341 | 0.000000 |
| ff | −40 | k1 | 0.350602 | 0.620 | 0.000145 |
| ff | 27 | k1 | 0.525184 | 0.871 | 0.000071 |
| ff | 125 | k2 | 0.460956 | 1.606 | 0.000201 |
<!-- gen:untrimmed:end -->

The same conversion at tt 27 °C was repeated with errors inserted in the netlist (a 3 mV offset at
one gate of OTA1's input pair, 10 mV at the comparator, one PMOS unit 1 % off and QB 2 % larger), as
below. The result moved by less than 0.1 °C, and the model followed it.

<!-- gen:inserted:begin -->
| Bench | X | Error (°C) | Model μ error |
|---|---|---|---|
| tb | 0.522760 | 0.070 | 0.000107 |
| tb_err | 0.522911 | 0.120 | 0.000071 |
<!-- gen:inserted:end -->

### 5.4 Supply sensitivity

The `supply` bench feeds the model with block simulations at 1.08, 1.20 and 1.32 V at each corner's
own temperature (extracted core), trims at 1.20 V and decodes at all three supplies. The decoded
temperatures are given below, with the sensitivity taken from the two ends of the range.

<!-- gen:supply:begin -->
| Corner | Decoded T at 1.20 V (°C) | Change at 1.08 V (°C) | Change at 1.32 V (°C) | VBE0 change 1.08 → 1.32 V (mV) | Sensitivity (°C/V) |
|---|---|---|---|---|---|
| tt | 27.01 | 0.0000 | 0.0000 | 0.231 | 0.0000 |
| ss | −39.97 | −0.0345 | 0.0000 | 0.216 | 0.1439 |
| ff | 125.38 | 0.0564 | −0.0846 | 0.353 | −0.5875 |
<!-- gen:supply:end -->

### 5.5 Resolution

ngspice devices make no noise in a transient, so the resolution is an estimate. The `resolution`
bench takes the `.noise` spectra of the core and both OTAs on the real bias (extracted core), adds
kT/C of every sampling capacitor, carries each term through the decimation weights, and adds the
quantisation error of the model over a small range of inputs. The estimate is plotted below.

![Resolution against temperature](resolution.png)

Its terms are given below in mK rms. Noise is the root-sum-square of the four noise terms, and the
estimate adds the quantisation term to it the same way.

<!-- gen:resolution:begin -->
| Corner | T (°C) | Range | kT/C | Core | OTA1 | OTA2 | Noise | Quantisation | Estimate |
|---|---|---|---|---|---|---|---|---|---|
| tt | −40 | k1 | 12.8 | 12.1 | 13.5 | 1.0 | 22.2 | 14.3 | 26.5 |
| tt | 27 | k1 | 12.2 | 11.6 | 13.1 | 1.0 | 21.4 | 8.1 | 22.9 |
| tt | 125 | k2 | 10.5 | 10.1 | 11.9 | 1.6 | 18.8 | 9.0 | 20.9 |
| ss | −40 | k1 | 12.8 | 12.3 | 14.2 | 1.0 | 22.7 | 15.0 | 27.2 |
| ss | 27 | k1 | 12.2 | 12.3 | 13.7 | 1.0 | 22.2 | 7.9 | 23.5 |
| ss | 125 | k2 | 10.5 | 10.2 | 12.5 | 1.7 | 19.3 | 9.2 | 21.4 |
| ff | −40 | k1 | 12.8 | 11.8 | 13.4 | 1.0 | 22.0 | 13.9 | 26.0 |
| ff | 27 | k1 | 12.2 | 11.2 | 13.0 | 1.0 | 21.1 | 7.7 | 22.5 |
| ff | 125 | k2 | 10.5 | 10.6 | 11.8 | 1.6 | 19.0 | 9.0 | 21.1 |
<!-- gen:resolution:end -->

## 6. Supply current

### 6.1 Active current

The active current is taken per supply pin. The vdda current is the mean over the first two CONVERT
cycles of the macro on transistors with the controller co-simulated (extracted core). The vddd
current is the mean of the controller alone on transistors over one CONVERT cycle, started from the
RTL's register state and checked against the RTL at every clock period. The `active_current` row is
judged at tt 27 °C, and the other temperatures are given where a run was made.

<!-- gen:current:begin -->
| Corner | T (°C) | Supply (V) | vdda (µA) | vddd (µA) | Both pins (µA) | Logic rail minimum (V) | Run |
|---|---|---|---|---|---|---|---|
| tt | −40 | 1.20 | 3.951 | 1.479 | 5.430 | 1.0906 | signoff sim, 2026-12-22 02:52, 208ddb9 |
| tt | 27 | 1.20 | 5.064 | 1.761 | 6.825 | 1.0733 | signoff run, 2026-12-22 02:45, 208ddb9 |
| tt | 125 | 1.20 | 6.683 | 4.644 | 11.327 | 1.0358 | signoff sim, 2026-12-22 02:52, 208ddb9 |
| tt | −40 | 1.32 | 3.974 | 1.883 | 5.857 | 1.1792 | signoff sim, 2026-12-22 02:52, 208ddb9 |
| tt | 125 | 1.32 | 6.707 | 5.394 | 12.101 | 1.1161 | signoff sim, 2026-12-22 02:58, 208ddb9 |
| ff | −40 | 1.32 | run failed | run failed | run failed | run failed | signoff sim, 2026-12-22 02:53, 208ddb9 |
| ff | 125 | 1.32 | 7.495 | 15.925 | 23.420 | 1.0755 | signoff sim, 2026-12-22 03:00, 208ddb9 |

The run at ff, −40 °C (signoff sim, 2026-12-22 02:47, 208ddb9) gave no figure: "iact: ngspice run iact_a failed: Error: time reversal in Icarus Shim VPI!".

The run at ff, −40 °C, 1.32 V (signoff sim, 2026-12-22 02:53, 208ddb9) gave no figure: "iact: ngspice run iact_a failed: Error: time reversal in Icarus Shim VPI!".
<!-- gen:current:end -->

The runs at −40 and 125 °C at tt and ff are one `signoff sim signoff/namib.toml iact --corner tt,ff
--at temp=-40,125` at commit 208ddb9, the commit of the run of section 4; the run at tt 125 °C with
both supplies at 1.32 V is the project row active_current_hot of that run. At tt 27 °C, where the
locked row judges it, the macro draws 6.83 µA. Hot, the specification's 10 µA is not met yet: at
tt 125 °C and 1.32 V the macro draws 12.10 µA, 6.71 µA from vdda and 5.39 µA from vddd, most of the
latter the leakage of the controller's cells. At ff 125 °C it draws 23.42 µA, 15.92 µA of it from
vddd. The runs at ff −40 °C stopped on a time reversal in the co-simulation, which iact's vdda run
does not repeat, and gave no figure. The bias's unit current is PTAT (1.65 times from −40
to 125 °C at tt), and the core's units carry three of them (doc/notes/biascore.md). The plot below
gives the active current and the power-down current of section 6.2.

![Supply current](supply_current.png)

### 6.2 Power-down current

The power-down current is the mean over eight clock periods (12.5 µs) of a transient with pd high
and the clock running, started from the power-down operating point, with the controller on transistors (`ipd` bench,
extracted core). It is given below at 125 °C, where leakage is highest.

<!-- gen:powerdown:begin -->
| Corner | T (°C) | vdda (µA) | vddd (µA) | Both pins (µA) |
|---|---|---|---|---|
| tt | 125 | 0.0339 | 0.3066 | 0.3405 |
| ss | 125 | 0.0210 | 0.0707 | 0.0917 |
| ff | 125 | 0.0763 | 1.5544 | 1.6307 |
<!-- gen:powerdown:end -->

## 7. Wake-up and start-up

### 7.1 Wake-up

The `wake` bench starts the macro from a zero state with the supplies up and pd high, releases pd and
measures the time until busy rises. 0.7 µs after busy rises it compares ΔVBE, VBE0, both OTA output
common modes and vcm with their values 100 µs later. The analog part is on transistors (extracted
core) and the controller is co-simulated from its RTL. A start counts only when every settle figure
is inside its row. The results are given below.

<!-- gen:wake:begin -->
| Corner | T (°C) | Wake-up (µs) | ΔVBE (µV) | VBE0 (mV) | OTA1 CM (mV) | OTA2 CM (mV) | vcm (mV) |
|---|---|---|---|---|---|---|---|
| tt | −40 | 39.54 | 0.1 | 0.014 | 0.323 | 0.138 | 0.071 |
| tt | 125 | 39.54 | 4.4 | 0.006 | 0.828 | 0.614 | 0.179 |
| ss | −40 | 40.17 | 0.1 | 0.009 | 0.412 | 0.578 | 0.030 |
| ss | 125 | 39.54 | 5.2 | 0.016 | 1.331 | 1.272 | 0.012 |
| ff | −40 | 39.54 | 0.2 | 0.015 | 0.509 | 0.880 | 0.184 |
| ff | 125 | 39.54 | 15.6 | 0.002 | 0.687 | 2.526 | 0.559 |
<!-- gen:wake:end -->

A run that meets a time reversal in the co-simulation (ngspice rejected a step after the controller
had moved past it) is repeated with pd released at another point of the clock period, and its time
counts from its own release (doc/design-notes.md, note 32). The plot below gives vcm, ΔVBE and both
integrators' output common modes from pd release at every corner.

![Wake-up](wakeup.png)

### 7.2 Bias start-up

The `startup` bench runs the bias on the macro's own loads from a zero state and again after a
power-down, and measures the time until the unit current is within 1 % of its final value. The
results are given below, with the start-up node once the bias has settled.

<!-- gen:startup:begin -->
| Corner | T (°C) | From zero (µs) | From power-down (µs) | I_u (nA) | vcm (V) | Start-up node (mV) |
|---|---|---|---|---|---|---|
| tt | −40 | 14.54 | 14.54 | 81.5 | 0.416 | 4.00 |
| tt | 125 | 11.89 | 8.96 | 134.8 | 0.511 | 1.76 |
| ss | −40 | 14.53 | 14.15 | 71.3 | 0.428 | 1.18 |
| ss | 125 | 12.68 | 11.54 | 119.7 | 0.519 | 0.57 |
| ff | −40 | 13.91 | 13.91 | 96.2 | 0.405 | 7.82 |
| ff | 125 | 12.27 | 9.76 | 153.3 | 0.469 | 4.13 |
<!-- gen:startup:end -->

## 8. Integrator stability

The phase margin of each integrator is taken with the loop broken in its integrating phase, the OTA
loaded by its own capacitors and biased by the bias block at the corner. OTA1 is run with the loads of
both ranges. The results are given below.

<!-- gen:ota:begin -->
| Corner | OTA1 PM k1 (°) | OTA1 PM k2 (°) | OTA1 GBW k1 (kHz) | OTA1 A0 (dB) | OTA1 I (µA) | OTA2 PM (°) | OTA2 GBW (kHz) | OTA2 A0 (dB) | OTA2 I (µA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 105.4 | 105.3 | 354 | 88.8 | 1.627 | 135.0 | 1298 | 50.2 | 0.297 |
| ss | 128.7 | 127.7 | 416 | 87.1 | 1.114 | 136.6 | 1015 | 46.1 | 0.205 |
| ff | 101.4 | 101.3 | 411 | 76.9 | 2.417 | 144.1 | 1863 | 48.6 | 0.439 |
<!-- gen:ota:end -->

## 9. Layout

The core is drawn and passes the kit's DRC and LVS. It is 60.80 × 57.10 µm, with the npn13G2 array
at the bottom, the qa and qb channel above it, and the DEM and sense gates and the unit sources in
columns at the top. The other analog blocks are not drawn yet. The controller is placed and routed
by the kit's OpenROAD flow on its own (192 × 192 µm, 794 cells, no routing or DRC violation and
positive slack at the slow and fast corners; doc/notes/flow.md), and is not yet joined to the core.

![Layout of the core](core_layout.png)

## 10. Known limits

The rows below were not met or not measured in the run of section 4. The reasons are those of the
pending list at that run's commit, and the worst figure comes from the runs of the row's bench that
finished.

<!-- gen:pending:begin -->
| Row | Status | Worst figure where measured | Reason |
|---|---|---|---|
| resolution_stretch | missed on the schematic (stretch) | 27.23 mK rms at ss, −40 °C | a stretch row, printed and gating nothing |
| active_current_hot | fail | 12.1 µA at tt, 125 °C, 1.32 V (2 of 2 runs) | 12.10 uA against 10 uA at tt 125 C with both supplies at 1.32 V (signoff sim of iact at commit a003c03, 2026-12-22 01:26 UTC). The analog part, i_vdda_ua 6.71 uA, follows the PTAT bias with the core's units at 3 I_u (10.09 uA on the rhigh bias of commit 5f44021), and is over the about 5 uA aimed at because the core's units carry 3 I_u so that the sampling gates' leakage at 125 C settles on the 1-unit side (doc/design-notes.md, note 53). The logic's part, i_vddd_ua 5.39 uA, is mostly leakage in the controller's 794 cells, which the controller's rework into two blocks with fewer cells cuts |
<!-- gen:pending:end -->

The pending list at that commit also holds the items below, which are not rows.

<!-- gen:pending_other:begin -->
| Item | Reason |
|---|---|
| wake_logic_transistors | not built yet: the wake bench with the controller on transistors, as the plan has it; it runs co-simulated, because a run from pd release through WAKE with the controller on transistors crosses the switched rail's power-up, where such transients stop with "timestep too small" (Tool notes for namib-sense, "The controller on transistors"), and the controller alone took 313 s for one 25 us CONVERT cycle at ss in the signoff run of 2026-12-21 23:05 UTC, so six such runs of about 45 us with the analog on transistors beside it are estimated from that figure at about 14 CPU minutes each, 85 in all, against the 72 left under the 180-minute budget by that run's 108 |
<!-- gen:pending_other:end -->

The following limits apply to every figure above.

- The rows that list the core simulate the drawn core's extraction with capacitance only. The bias,
  both OTAs, the comparator, the modulator's switches and capacitors and the logic are schematics.
- The resolution is an estimate from `.noise` and kT/C, not a noisy conversion.
- The active current meets the specification's 10 µA at tt 27 °C and not hot: 12.10 µA at tt 125 °C
  with both supplies at 1.32 V (section 6.1, row active_current_hot, pending).
- The wake, tb and iact (vdda) benches run the controller co-simulated from its RTL. The controller
  runs on transistors only in the iact (vddd), rail and ipd benches.
- The tb bench and iact's vdda run drive the slot clock as a sine, which sets no breakpoints, so the
  controller's edges come up to one largest time step (0.2 µs in tb) late (doc/design-notes.md,
  note 36).
- Above about 5 °C the core works outside the fitted range of the npn13G2 card (section 3).
- The decoder constants are fitted on the extracted core at tt without mismatch
  (`model/namib/constants.json`, which names the commit and run that made it). The fit's largest
  residual is 0.037 °C, and the other corners are decoded with the same constants.
- The controller's flow counts the flow DRC deck's global density and coverage rules apart
  (`density_markers`, 15 in a block without fill); they are judged over the whole chip, whose fill
  closes them (doc/notes/flow.md).
- The model's block simulation does not carry the junction leakage of the sampling gates, and the
  model bench's samples do not include the comparator's offset. The conversion with a 10 mV
  comparator offset inserted (section 5.3) holds both rows there.
