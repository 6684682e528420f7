# ==============================================================================
# model_tt.toml      hand-filled model parameters, typical corner
# ==============================================================================
# Values marked "estimate" stand until the model bench measures them at this
# corner. The others are read from the netlists at the kit's typical values,
# or are extracted-core figures recorded in the README.

corner = "tt"
temp_c = 27.0

# ------------------------------------------------------------------------------
# Source and switch banks
# ------------------------------------------------------------------------------
r_source_ohm = 100.0          # bench source, differential
c_in_f       = 20e-15         # IN_P wiring of npf_top, each side
c_s_f        = 1.003e-12      # 25.8 um cap_cmim at 1.5 fF/um2 and 40 aF/um of edge
c_x_f        = 0.20e-12       # XP: junctions and overlap of four 64 um switches, wiring (estimate)
r_on_ohm     = 10.0           # 64 um input switch at the LO high level (estimate)
gap_s        = 6e-12          # least phase gap at VGB + 50 mV, bench clkgen, extracted core, 1 GHz
r_on_out_ohm = 80.0           # 8 um read-back switch (estimate)
c_o_f        = 0.14e-12       # O: read-back junctions, wiring, 1 pF in series with the stage's gate (estimate)

# ------------------------------------------------------------------------------
# Baseband
# ------------------------------------------------------------------------------
c_d_f        = 25.43e-12      # each C_d, extracted core, bench core_caps
c_p_f        = 1.316e-12      # each baseband net to the rest of the core, extracted, bench core_caps
r_d_ohm      = 2.5e3          # rppd 1 um by 9.5 um at 260 ohm per square (estimate)

# ------------------------------------------------------------------------------
# Transconductors
# ------------------------------------------------------------------------------
# g_m follows from the section centres of the core bench on the schematic
# (+3.9 and -15.8 MHz, so f_b = 9.85 MHz on 51.04 pF a node), scaled by the
# transconductor power of the extracted core against the schematic (0.785
# against 0.871 mW). g_out follows from the section half-widths with and
# without the transconductors (10.8 against 9.3 MHz), scaled the same way.
g_m_s          = 2.85e-3      # estimate
g_out_s        = 0.43e-3      # estimate
gm_noise_a2_hz = 3.1e-23      # 4 k T 0.65 x 2 g_m at each output, halved for the differential mode (estimate)

# ------------------------------------------------------------------------------
# Output stage
# ------------------------------------------------------------------------------
# 3.3 dB at 800 MHz into 0.5 pF (bench outstage, schematic), with the pole of
# 270 ohm of rsil against about 0.6 pF of load, junctions and wiring
a_out           = 1.87        # estimate
out_pole_hz     = 1.0e9       # estimate
out_noise_v2_hz = 6.6e-18     # four 48 um devices at about 10 mS, 4 k T / g_m each (estimate)
