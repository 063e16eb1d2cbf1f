"""Stated impairments"""

# Slicer input offset, the specification's limit, applied with its worse sign
SLICER_OFFSET_V = 25e-3

# Slicer input-referred noise, added to the .noise run, because .noise cannot see a clocked comparator
SLICER_NOISE_V = 1.0e-3

# Read-clock path against data, dual-Dirac deterministic and Gaussian random jitter
DETERMINISTIC_JITTER_S = 10e-12
RANDOM_JITTER_S = 2.0e-12

# Residual phase error after lock and training, the DLL's 5 degree limit plus half the largest trim step
DLL_PHASE_LIMIT_DEG = 5.0

# Comparator offset behind the ZQ, phase and duty detectors, before their swapped pairs cancel it
DETECTOR_OFFSET_V = 25e-3

TARGET_BER = 1e-12
