# one change of the [filter] section of design/lpf.toml per row, and the message load_targets must give
# replace swaps the first text for the second, which must occur once in the section

refused = [
  { replace = ["gain = 4.0\n", ""], message = "[filter] has no gain" },
  { replace = ["c1_unit_um = 20.0", "c1_unit = 20.0"], message = "[filter] has unknown key c1_unit" },
  { replace = ["gain = 4.0", "gain = -4.0"], message = "filter.gain must be a positive number" },
  { replace = ["alpha = 40.0", "alpha = 0"], message = "filter.alpha must be a positive number" },
  { replace = ["alpha = 40.0", "alpha = true"], message = "filter.alpha must be a positive number" },
  { replace = ["unit_um = 4.0   ", "unit_um = \"4u\"  "], message = "filter.unit_um must be a positive number" },
  { replace = ["trim_um = 2.0", "trim_um = nan"], message = "filter.trim_um must be a positive number" },
  { replace = ["c3_units = 14", "c3_units = 14.5"], message = "filter.c3_units must be a whole number" },
  { replace = ["c3_units = 14", "c3_units = -14"], message = "filter.c3_units must be a positive number" },
  { replace = ["c3_units = 14", "c3_units = false"], message = "filter.c3_units must be a positive number" },
  { replace = ["c1_unit_um = 20.0", "c1_unit_um = inf"], message = "filter.c1_unit_um must be a positive number" },
  { replace = ["switch_tau_ns = 10.0", "switch_tau_ns = -10.0"], message = "filter.switch_tau_ns must be a positive number" },
  { replace = ["[filter.switch.trim]\nnmos = {w = 0.5, l = 0.45}\npmos = {w = 1.0, l = 0.4}\n", ""], message = "no [filter.switch.trim]" },
  { replace = ["[filter.switch.gate]", "[filter.switch.gates]"], message = "no [filter.switch.gate]" },
  { replace = ["[filter.switch.top]\n", "[filter.switch.spare]\nnmos = {w = 2.0, l = 0.45}\npmos = {w = 2.0, l = 0.4}\n[filter.switch.top]\n"], message = "[filter.switch] has unknown group spare" },
  { replace = ["pmos = {w = 4.0, l = 0.4}", "pmos = {w = \"4u\", l = 0.4}"], message = "filter.switch.signal.pmos.w must be a positive number" },
  { replace = ["pmos = {w = 4.0, l = 0.4}", "pmos = {w = 4.0, l = 0}"], message = "filter.switch.signal.pmos.l must be a positive number" },
  { replace = ["pmos = {w = 4.0, l = 0.4}", "pmos = {w = 4.0}"], message = "filter.switch.signal.pmos must give w and l" },
  { replace = ["pmos = {w = 4.0, l = 0.4}", "pmos = {w = 4.0, l = 0.4, ng = 2}"], message = "filter.switch.signal.pmos must give w and l" },
  { replace = ["pmos = {w = 4.0, l = 0.4}", "pmos = 4.0"], message = "filter.switch.signal.pmos must give w and l" },
  { replace = ["[filter.switch.signal]\nnmos = {w = 2.0, l = 0.45}\n", "[filter.switch.signal]\n"], message = "[filter.switch.signal] must give nmos and pmos" },
]

accepted = [
  { replace = ["c3_units = 14", "c3_units = 1"], key = "c3_units", value = 1 },
  { replace = ["c3_units = 14", "c3_units = 14.0"], key = "c3_units", value = 14 },
  { replace = ["alpha = 40.0", "alpha = 1e-9"], key = "alpha", value = 1e-9 },
  { replace = ["switch_tau_ns = 10.0", "switch_tau_ns = 1e-9"], key = "switch_tau_ns", value = 1e-9 },
]
