# The first limit each project row and each agreement limit was given (read from the commit
# that added it; a limit never changes). tests/test_limits.py holds the spec files against this.
apf:
  fp_match: {max: 1.0}           # the commit that added the Monte-Carlo matching row
osc:
  # the brief's own rows of the oscillator (2..15 MHz, quadrature 3 deg) are held in the test
  startup: {max: 2.0}            # ce35015
  amplitude: {min: 0.5}          # ce35015
  idd: {max: 600.0}              # ce35015
  thd: {max: 10.0}               # ce35015
  tracking: {max: 5.0}           # ce35015
  tracking_locked: {max: 5.0}    # febd52b
  model: {max: 5.0}              # b75c70d
  mismatch: {min: 100.0}         # a81301d
agree:                           # blocks/apf/agree.yaml as first committed
  limits:
    fp_model_error: {max: 5.0, unit: "%", corners: [tt]}
    va_gain_error: {max: 0.5, unit: dB, corners: all}
    va_phase_error: {max: 3.0, unit: deg, corners: all}
    osc_freq_error: {max: 5.0, unit: "%", corners: all}
  band_low: 0.1
  band_high: 3.0
