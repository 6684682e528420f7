# ==============================================================================
# model_ss_cold.toml      hand-filled model parameters, slow cold corner
# ==============================================================================
# Most values are the typical ones moved by the kit's corner factors (cap_cmim
# and wiring by 1.1, rppd at 286 against 260 ohm per square, rsil at 7.98
# against 7 ohm per square, with their temperature coefficients), so every
# value not read from a netlist is an estimate until the model bench runs.

corner = "ss_cold"
temp_c = -40.0

# ------------------------------------------------------------------------------
# Source and switch banks
# ------------------------------------------------------------------------------
r_source_ohm = 100.0
c_in_f       = 22e-15
c_s_f        = 1.103e-12
c_x_f        = 0.20e-12       # estimate
r_on_ohm     = 15.0           # the switch bank's sizing figure at ss_cold
gap_s        = 20e-12         # 17 to 28 ps on the schematic, bench clkgen (estimate)
r_on_out_ohm = 120.0          # estimate
c_o_f        = 0.15e-12       # estimate

# ------------------------------------------------------------------------------
# Baseband
# ------------------------------------------------------------------------------
c_d_f        = 27.97e-12      # estimate
c_p_f        = 1.45e-12       # estimate
r_d_ohm      = 2.72e3         # estimate

# ------------------------------------------------------------------------------
# Transconductors
# ------------------------------------------------------------------------------
# The constant-g_m bias on rppd scales g_m by 260 / 286 from typical.
g_m_s          = 2.59e-3      # estimate
g_out_s        = 0.39e-3      # estimate
gm_noise_a2_hz = 2.2e-23      # estimate

# ------------------------------------------------------------------------------
# Output stage
# ------------------------------------------------------------------------------
# 2.2 dB at 800 MHz (bench outstage, schematic) and a pole of about 243 ohm
# against 0.6 pF
a_out           = 1.60        # estimate
out_pole_hz     = 1.09e9      # estimate
out_noise_v2_hz = 5.1e-18     # estimate
