# one entry of design/lpf.toml changed per row, and the message load_targets must give
# path is the entry's dotted name; a row without value removes the entry, a row without path changes nothing
# point is the sizing point asked for, baseline unless given

refused = [
  { path = "current", message = "no [current]" },
  { path = "levels", value = 3.3, message = "no [levels]" },
  { path = "settling.tau_ns", message = "[settling] has no tau_ns" },
  { path = "extra.widest_um", value = 10.0, message = "unknown section extra" },
  { path = "fingers.narrowest_um", value = 0.3, message = "[fingers] has unknown key narrowest_um" },
  { path = "levels.ibias_ua", value = 0, message = "levels.ibias_ua must be a positive number, not 0" },
  { path = "settling.load_pf", value = -1.8, message = "settling.load_pf must be a positive number, not -1.8" },
  { path = "gain.least_db", value = nan, message = "gain.least_db must be a positive number, not nan" },
  { path = "settling.slew_v_per_us", value = inf, message = "settling.slew_v_per_us must be a positive number, not inf" },
  { path = "levels.vcm", value = -inf, message = "levels.vcm must be a positive number, not -inf" },
  { path = "current.budget_ua", value = true, message = "current.budget_ua must be a positive number, not True" },
  { path = "levels.vdd", value = "3.3", message = "levels.vdd must be a positive number, not '3.3'" },
  { point = "slow", message = "no sizing point 'slow'; there are baseline, low_power, fast" },
  { path = "point", message = "no sizing point 'baseline'; there are none" },
  { path = "point.fast.gm_id", value = 9.0, point = "fast", message = "point fast changes gm_id, which is no target" },
  { path = "point.low_power.tau_ns", value = nan, point = "low_power", message = "point.low_power.tau_ns must be a positive number, not nan" },
  { path = "point.fast.slew_v_per_us", value = 0, point = "fast", message = "point.fast.slew_v_per_us must be a positive number, not 0" },
  { path = "point.fast.tau_ns", value = false, point = "fast", message = "point.fast.tau_ns must be a positive number, not False" },
  { path = "role.tail_cascode.gm_id", message = "role tail_cascode must give gm_id and l" },
  { path = "role.input.gm_id", value = 12.0, message = "role input must give l" },
  { path = "role.reference", message = "roles must be exactly input, source, tail_cascode, sink, nmos_cascode, pmos_cascode, reference, pmos_bias_diode, nmos_bias_diode, replica" },
  { path = "role.nokit.l", value = 1.0, message = "roles must be exactly input, source, tail_cascode, sink, nmos_cascode, pmos_cascode, reference, pmos_bias_diode, nmos_bias_diode, replica" },
  { path = "role.sink.l", value = 0, message = "role.sink.l must be a positive number, not 0" },
  { path = "role.nmos_cascode.gm_id", value = nan, message = "role.nmos_cascode.gm_id must be a positive number, not nan" },
  { path = "role.source.gm_id", value = true, message = "role.source.gm_id must be a positive number, not True" },
  { path = "role.replica.sigma_mv", value = 0, message = "role.replica.sigma_mv must be a positive number, not 0" },
  { path = "role.replica.l", value = 4.0, message = "role replica must give sigma_mv" },
  { path = "fingers.mirror", value = 1.5, message = "fingers.mirror must be a whole number, not 1.5" },
  { path = "fingers.mirror", value = 0, message = "fingers.mirror must be a positive number, not 0" },
  { path = "fingers.mirror", message = "[fingers] has no mirror" },
  { path = "fixed.MS6", message = "fixed devices must be exactly MI1, MI2, MS1, MS2, MS3, MS4, MS5, MS6" },
  { path = "fixed.MS7.w", value = 1.0, message = "fixed devices must be exactly MI1, MI2, MS1, MS2, MS3, MS4, MS5, MS6" },
  { path = "fixed.MI1.l", message = "fixed.MI1 must give w and l" },
  { path = "fixed.MS1.ng", value = 2, message = "fixed.MS1 must give w and l" },
  { path = "fixed.MI2.w", value = -1.0, message = "fixed.MI2.w must be a positive number, not -1.0" },
  { path = "fixed.MS3.l", value = inf, message = "fixed.MS3.l must be a positive number, not inf" },
  { path = "levels.vdd_low", value = 3.3001, message = "vdd_low above vdd, a swing past vss or a feedback factor of 1 or more" },
  { path = "point.fast.vdd_low", value = 3.4, point = "fast", message = "vdd_low above vdd, a swing past vss or a feedback factor of 1 or more" },
  { path = "levels.swing", value = 1.65, message = "vdd_low above vdd, a swing past vss or a feedback factor of 1 or more" },
  { path = "settling.feedback", value = 1.0, message = "vdd_low above vdd, a swing past vss or a feedback factor of 1 or more" },
]

accepted = [
  { path = "levels.vdd_low", value = 3.3 },
  { path = "levels.swing", value = 1.649 },
  { path = "settling.feedback", value = 0.999 },
  { path = "levels.ibias_ua", value = 1e-9 },
  { path = "current.budget_ua", value = 81 },
  { path = "fingers.mirror", value = 1 },
  { path = "point.fast.vdd", value = 3.465, point = "fast" },
]

# a table where a number belongs, or a number where a table belongs: the message must name the entry
garbled = [
  { path = "point", value = 1, names = "point" },
  { path = "point.baseline", value = 1, names = "baseline" },
  { path = "role.input", value = 1.0, names = "input" },
  { path = "fixed.MS6", value = 1.0, names = "MS6" },
]
