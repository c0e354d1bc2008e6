# udagecheck mission profile without PBTI: profiles/automotive_125C_10y.toml as it stood before PBTI,
# its [pbti.*] tables absent, so no nMOS ages (tests/test_aging.py holds its aged netlists).
# Every coefficient is { value, unit, source }; every named choice is { name, source }.
# Magnitudes whose source begins "illustrative" are placeholders: replace them with your process's data.
# Cited: "Universal NBTI Compact Model for Circuit Aging Simulation under Any Stress Conditions" (2014);
# "NBTI Time Dependence: Stress Phase"; the sky130A kit's models_fet.spice under $PDK_ROOT.

[mission.age]
value  = 10
unit   = "year"
source = "the specification: an automotive mission of 10 years"

[mission.temperature]
value  = 125
unit   = "degC"
source = "the specification: 125 °C junction"

[mission.period]
value  = 1000
unit   = "s"
source = "illustrative: the stress/recovery cycle of \"Universal NBTI Compact Model for Circuit Aging Simulation under Any Stress Conditions\" (2014), sec. III, Fig. 7 (T_CLK = 1000 s); reports/shift.md tabulates the shift against the period"

[mission.stress_condition]
name   = "gate_low"
source = "the specification: a pMOS is stressed while its gate is low (design review R5 offers gate_low_channel_high)"

[mission.derate_limit]
value  = 0.05
unit   = "1"
source = "illustrative: a 5 % ageing guard band on (fresh delay + input transition) (design review S3, doc/design_review.rst); set your sign-off's margin"

[inputs.default]
value  = 0.5
unit   = "1"
source = "illustrative: each input high half the time; set per pin from your design's signal probabilities"

# [inputs.pins] may set a pin's own probability, e.g. A = { value = 0.9, unit = "1", source = "..." }.

[trapping.Ntrap0]
value  = 5.1e10
unit   = "cm^-2"
source = "illustrative: chosen to give about 10 mV of hole trapping at saturation (q·Ntrap0/Cox); replace with your process's data. Form: \"Universal NBTI Compact Model for Circuit Aging Simulation under Any Stress Conditions\" (2014), sec. II eqs. (1), (2), (4)"

[trapping.tau_c]
value  = 1
unit   = "s"
source = "illustrative: hole capture time chosen so trapping saturates within seconds of stress, as sec. II of \"Universal NBTI Compact Model for Circuit Aging Simulation under Any Stress Conditions\" (2014) describes; replace with your process's data"

[trapping.tau_e]
value  = 10
unit   = "s"
source = "illustrative: hole emission time of eq. (5) of \"Universal NBTI Compact Model for Circuit Aging Simulation under Any Stress Conditions\" (2014), chosen so trapping recovers within a minute of the end of stress; replace with your process's data"

[interface.exponent]
name   = "h2_diffusion"
source = "\"NBTI Time Dependence: Stress Phase\", sec. 8.3.3: n = 1/6 for H2 diffusion"

[interface.A_ref]
value  = 0.58
unit   = "mV"
source = "illustrative: chosen to give about 40 mV of interface-state shift at 10 years of DC stress at 125 °C; replace with your process's data"

[interface.T_ref]
value  = 25
unit   = "degC"
source = "illustrative: the temperature A_ref is stated at"

[interface.Ea]
value  = 0.1
unit   = "eV"
source = "\"NBTI Time Dependence: Stress Phase\", sec. 8.2.3, eq. (8.2): EA close to 0.1 eV"

[interface.R0]
value  = 0.1
unit   = "1"
source = "illustrative: recovery rate coefficient R_rec at 1 s of accumulated stress, chosen so that at the profile's period (1000 s, alpha 0.5) a recovery phase gives back about half of the interface shift of the stress phase before it in the first cycle and about a quarter at 10 years; form: \"Universal NBTI Compact Model for Circuit Aging Simulation under Any Stress Conditions\" (2014), sec. II eq. (10)"

[interface.m]
value  = 0.05
unit   = "1"
source = "illustrative: R_rec falls as (t_s/1 s)^-m with accumulated stress time, as Fig. 5 of \"Universal NBTI Compact Model for Circuit Aging Simulation under Any Stress Conditions\" (2014) shows; chosen for a gentle fall"

[interface.tau_rec]
value  = 1
unit   = "s"
source = "illustrative: recovery time constant of eq. (10) of \"Universal NBTI Compact Model for Circuit Aging Simulation under Any Stress Conditions\" (2014)"

[oxide.toxe]
value  = 4.23e-9
unit   = "m"
source = "sky130A kit, libs.tech/combined/continuous/models_fet.spice, phighvt_model (sky130_fd_pr__pfet_01v8_hvt): toxe"

[oxide.epsrox]
value  = 3.9
unit   = "1"
source = "sky130A kit, libs.tech/combined/continuous/models_fet.spice, phighvt_model (sky130_fd_pr__pfet_01v8_hvt): epsrox"
