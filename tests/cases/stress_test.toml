# Test input for wearpath's CI. These are not sky130 data: nobody measured these values on sky130.
#
# Values from the reference papers:
# - n = 0.25 for every model. "Ultra Long-term Measurement Results of BTI-induced Aging
#   Degradation on 7-nm Ring Oscillators", section V (Measurement Results): after 1e6 s the
#   time exponents of all NBTI ring oscillators are around 0.25.
# - sigma = A mu^0.5, with A scaling as the inverse root of device size (Pelgrom). "An Analysis
#   of Local BTI Variation with Ring-Oscillator in Advanced Processes and Its Impact on Logic
#   Circuit and SRAM", section 3.2 (Local BTI Variation).
# - PBTI much smaller than NBTI, and the ultra-low threshold flavour around 2.1 times the NBTI
#   of the medium one. Same paper, section 3.1 (Chip Mean degradation of BTI). Section 4.1 uses
#   a mean PMOS shift of 50 mV.
#
# Values chosen for this test alone:
# - a_mV of pfet_01v8_hvt puts mu at 10 years near 40 mV: 40 / (31557600 * 10)^0.25 = 0.3001.
#   pfet_01v8 takes the same, and pfet_01v8_lvt 2.1 times it, 0.6302.
# - a_mV of both NMOS models is a third of the hvt PMOS one, 0.1000, so that PBTI is smaller
#   and mu differs between NMOS and PMOS, which the ageing tests need.
# - A_sqrt_mV = 1.0 for all, at reference_area_um2 = 0.15, the W L of a 1 um by 0.15 um device.

[sky130_fd_pr__nfet_01v8]
mechanism = "PBTI"
a_mV = 0.1000
n = 0.25
A_sqrt_mV = 1.0
reference_area_um2 = 0.15

[sky130_fd_pr__nfet_01v8_lvt]
mechanism = "PBTI"
a_mV = 0.1000
n = 0.25
A_sqrt_mV = 1.0
reference_area_um2 = 0.15

[sky130_fd_pr__pfet_01v8]
mechanism = "NBTI"
a_mV = 0.3001
n = 0.25
A_sqrt_mV = 1.0
reference_area_um2 = 0.15

[sky130_fd_pr__pfet_01v8_hvt]
mechanism = "NBTI"
a_mV = 0.3001
n = 0.25
A_sqrt_mV = 1.0
reference_area_um2 = 0.15

[sky130_fd_pr__pfet_01v8_lvt]
mechanism = "NBTI"
a_mV = 0.6302
n = 0.25
A_sqrt_mV = 1.0
reference_area_um2 = 0.15
