# ==============================================================================
# model_ff_hot.toml      hand-filled model parameters, fast hot corner
# ==============================================================================
# Most values are the typical ones moved by the kit's corner factors (cap_cmim
# and wiring by 0.9, rppd at 234 against 260 ohm per square, rsil at 6.02
# against 7 ohm per square, with their temperature coefficients), so every
# value not read from a netlist is an estimate until the model bench runs.

corner = "ff_hot"
temp_c = 85.0

# ------------------------------------------------------------------------------
# Source and switch banks
# ------------------------------------------------------------------------------
r_source_ohm = 100.0
c_in_f       = 18e-15
c_s_f        = 0.903e-12
c_x_f        = 0.20e-12       # estimate
r_on_ohm     = 8.0            # estimate
gap_s        = 4e-12          # least phase gap, bench clkgen, extracted core, 1 GHz
r_on_out_ohm = 64.0           # estimate
c_o_f        = 0.13e-12       # estimate

# ------------------------------------------------------------------------------
# Baseband
# ------------------------------------------------------------------------------
c_d_f        = 22.89e-12      # estimate
c_p_f        = 1.18e-12       # estimate
r_d_ohm      = 2.27e3         # estimate

# ------------------------------------------------------------------------------
# Transconductors
# ------------------------------------------------------------------------------
# The constant-g_m bias on rppd scales g_m by 260 / 234 from typical.
g_m_s          = 3.17e-3      # estimate
g_out_s        = 0.48e-3      # estimate
gm_noise_a2_hz = 4.1e-23      # estimate

# ------------------------------------------------------------------------------
# Output stage
# ------------------------------------------------------------------------------
# No bench figure at this corner; the typical gain with a pole of about
# 274 ohm against 0.6 pF
a_out           = 1.87        # estimate
out_pole_hz     = 0.97e9      # estimate
out_noise_v2_hz = 7.9e-18     # estimate
