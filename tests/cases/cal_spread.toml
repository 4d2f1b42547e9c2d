# Spreads of the calibration under mismatch, typed in from the project's own cal bench runs.
#
# trip_ratio_db: mean of trip_ratio_db over the samples of a corner that printed one in the whole CI
#   run of 6b446f0 (README, Results).
# trip_sigma_db and raw_sigma_db: sample sigma of trip_db and of gain_code16_db over samples 1 to 3
#   of "Cal bench with this logic and the 540 ns deck" (design notes, Calibration timing), the only
#   run whose samples are listed one by one. The match spreads by about 0.007 dB between samples,
#   so trip_db and trip_ratio_db spread alike.
# compression_db: small-signal gain above the pilot gain at the final code (design notes,
#   Calibration residue for slow_cold and fast_hot, Tap centring for tt).
# calibrated_*: the cal bench's calibrated gain in the CI run of 6b446f0, for comparison only.

[tt]
trip_ratio_db = 9.21
trip_sigma_db = 0.054
raw_sigma_db = 0.615
compression_db = 0.14
calibrated_mean_db = 9.08
calibrated_sigma_db = 0.141

[slow_cold]
trip_ratio_db = 9.23
trip_sigma_db = 0.148
raw_sigma_db = 0.525
compression_db = 0.17
calibrated_mean_db = 9.45
calibrated_sigma_db = 0.177

[fast_hot]
trip_ratio_db = 9.20
trip_sigma_db = 0.205
raw_sigma_db = 0.665
compression_db = 0.08
calibrated_mean_db = 8.68
calibrated_sigma_db = 0.159
