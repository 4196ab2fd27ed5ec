# Chain of the logic bench

# Stage gains in V/V, LNA first, from the nominal 10, 6 and 3 dB steps
# The LNA has no shunt, so it keeps one gain in every state.
gain_high = [3.16, 2.0, 2.0, 2.0, 2.0, 2.0, 1.41]
gain_low = [3.16, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]

# Trim step per code unit at each stage output, in mV, at high gain
# These are the calibrate bench's typical steps (schematic with the extracted core, tt, locked
# sample 1, CI run of commit 57ad51f). At low gain each step is scaled by the stage's gain ratio,
# because the shunt divides the trim's output step as it divides the signal. That scaling was
# not simulated.
step_mv = [7.28, 4.99, 3.69, 2.69, 2.02, 1.63, 1.83]

# Stage poles in MHz
# The steps bench put the seven poles at 11.51 to 12.23 MHz at tt. Only that range comes from
# the bench. The values below were chosen to spread over it, in an order chosen here too.
pole_mhz = [11.5, 11.6, 11.8, 11.9, 12.0, 12.1, 12.2]

# Input-referred stage offsets and the comparator's offset, in mV
# Drawn once with numpy's default_rng(20261221) from normal distributions with a sigma of 1 mV
# for the LNA (its design value), 2 mV for each PGA stage and 3 mV for the comparator (its offset
# budget), and rounded to 0.01 mV.
offset_mv = [2.00, -0.81, -0.93, 1.44, 1.55, -4.05, 0.84]
comparator_offset_mv = 4.36

# Noise at the comparator
# The 43 dB state carries 8 mV rms, the calibration noise budget and the top of the 5 to 8 mV
# range in "majnull architecture" (section Calibration). Every other state is scaled by its chain
# gain against the 43 dB state, since the noise comes from the LNA and the first PGA stage.
noise_43db_mv = 8.0
noise_seed = 20261222
