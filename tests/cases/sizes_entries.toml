# one entry of design/lpf_ota.sizes.toml changed per row, and the message load must give
# a row without key replaces the whole device table, a row without value removes the key
# a device the design does not hold starts as a copy of M1a

refused = [
  { device = "M1a", key = "w", value = 0, message = "M1a.w must be a positive number" },
  { device = "M0", key = "l", value = -1, message = "M0.l must be a positive number" },
  { device = "M3a", key = "ng", value = 0, message = "M3a.ng must be a positive number" },
  { device = "M5b", key = "ng", value = 2.5, message = "M5b.ng must be a whole number" },
  { device = "M1b", key = "w", value = nan, message = "M1b.w is nan, not a finite number" },
  { device = "M7a", key = "l", value = inf, message = "M7a.l is inf, not a finite number" },
  { device = "M7b", key = "w", value = -inf, message = "M7b.w is -inf, not a finite number" },
  { device = "MB1", key = "ng", value = true, message = "MB1.ng is true, not a number" },
  { device = "MB2", key = "w", value = "4u", message = "MB2.w must be a positive number" },
  { device = "MB3", key = "ng", message = "MB3.ng must be a positive number" },
  { device = "MP2", key = "m", value = 2, message = "MP2 has unknown key m" },
  { device = "MP3", value = 4.0, message = "MP3 must be a table of w, l and ng" },
  { device = "MX1", key = "w", value = 4.0, message = "unknown device MX1" },
  { device = "M1a", key = "gm_id", value = nan, message = "M1a.gm_id is nan, not a finite number" },
  { device = "M0c", key = "id_ua", value = 0, message = "M0c.id_ua must be a positive number" },
  { device = "M9a", key = "vth", value = 0.7, message = "M9a has unknown key vth" },
]

accepted = [
  { device = "M1a", key = "ng", value = 1 },
  { device = "M1a", key = "ng", value = 3.0 },
  { device = "M0", key = "w", value = 1e-9 },
  { device = "M0", key = "l", value = 1e-9 },
  { device = "M3a", key = "w", value = 22 },
  { device = "M5a", key = "gm_id", value = 1e-9 },
  { device = "MB1", key = "id_ua" },
]
