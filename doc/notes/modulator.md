# Modulator: design notes

The modulator (`spice/modulator.sp`) is a second-order CIFF loop of two switched-capacitor
integrators. Its loop filter is z⁻¹(2 − z⁻¹)/(1 − z⁻¹)², so the quantisation noise sees
(1 − z⁻¹)². The figures below are the design values behind the capacitor sizes; the measured ones
are in the model bench's output (`model`, every run) and in `doc/notes/model.md`.

## 1. Integrator steps and swings

int1's feedback step is g1 = 2·Cfb·VBE0/Cint1 = VBE0/4 (Cfb = 2 Cu and Cint1 = 16 Cu in k1; k2
doubles both, so the step is the same), which is 0.18 V at −40 °C and 0.12 V at 125 °C.
Over X = 0.2 to 0.9 the behavioural loop (`model/namib/modulator.py`) puts y1's peak at 0.9·g1
(0.16 V) and y2's at 1.125·g1 (0.2 V).

## 2. Capacitors

The unit Cu is a 12.9 × 12.9 µm MIM capacitor, about 250 fF at 1.5 fF/µm². The k1 feedback pair
(2 Cu) sits inside the k2 quad (4 Cu), so the k2/k1 ratio rests on matched units.

## 3. DEM pointer weights

The DEM pointer runs up for 81 cycles and mirrors over the next 81, so cycles i and 161 − i carry the
same pointer. Their CoI² weights, 162 − i and i + 1, add to 163, and each pointer value appears in
9 such pairs, which gives every pointer value exactly the same weight.
