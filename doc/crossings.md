# Crossings

The specification's corners pair slow transistors with cold, low supply and worst-case passives, and fast
transistors with hot, high supply and best-case passives. The crossings below pair them the other ways.
Each block's shortest bench runs once at each, bgloop for the bandgap and psrr for the regulator, and
every run passes the same operating-point and log checks as in sign-off. The figures are recorded here
and judged by no row.

`make crossings` runs them from crossings/ldo_crossings.toml, a configuration kept outside signoff/
because CI runs every configuration there. It gives the five crossings as corners of their own, since
`--at` moves only the temperature and the supply of the specification's corners, and then writes
build/crossings/table.md with cutrail/crossings.py.

The table comes from one `make crossings` on the schematic.

| Condition | Bench | Figures (schematic) | Status | Run |
|---|---|---|---|---|
| ss, 125 C, 2.7 V, worst-case passives and bipolars | bgloop | pm_ptat_deg 74.6087, fc_ptat_hz 234553.4, pm_ctat_deg 85.80973, fc_ctat_hz 285883.5 | measured | build/crossings/bgloop/spec/bgloop/slow_hot |
| ff, -40 C, 3.6 V, best-case passives and bipolars | bgloop | pm_ptat_deg 68.81567, fc_ptat_hz 445137.6, pm_ctat_deg 62.33271, fc_ctat_hz 1809580 | measured | build/crossings/bgloop/spec/bgloop/fast_cold |
| ff, 125 C, 2.7 V, best-case passives and bipolars | bgloop | pm_ptat_deg 67.69816, fc_ptat_hz 321469, pm_ctat_deg 75.07424, fc_ctat_hz 414384.2 | measured | build/crossings/bgloop/spec/bgloop/fast_hot_low |
| ss, -40 C, 2.7 V, best-case passives and bipolars | bgloop | pm_ptat_deg 69.12226, fc_ptat_hz 374842.5, pm_ctat_deg 80.50423, fc_ctat_hz 615980.9 | measured | build/crossings/bgloop/spec/bgloop/slow_mos_bcs |
| ff, 125 C, 3.6 V, worst-case passives and bipolars | bgloop | pm_ptat_deg 72.58986, fc_ptat_hz 268630.7, pm_ctat_deg 97.05265, fc_ctat_hz 456390.2 | measured | build/crossings/bgloop/spec/bgloop/fast_mos_wcs |
| ss, 125 C, 2.7 V, worst-case passives and bipolars | psrr | psrr_10k_db 44.59932, psrr_1m_db 27.36819 | measured | build/crossings/psrr/spec/psrr/slow_hot |
| ff, -40 C, 3.6 V, best-case passives and bipolars | psrr | psrr_10k_db 48.92139, psrr_1m_db 38.92343 | measured | build/crossings/psrr/spec/psrr/fast_cold |
| ff, 125 C, 2.7 V, best-case passives and bipolars | psrr | psrr_10k_db 49.07408, psrr_1m_db 29.11463 | measured | build/crossings/psrr/spec/psrr/fast_hot_low |
| ss, -40 C, 2.7 V, best-case passives and bipolars | psrr | psrr_10k_db 47.86087, psrr_1m_db 36.40567 | measured | build/crossings/psrr/spec/psrr/slow_mos_bcs |
| ff, 125 C, 3.6 V, worst-case passives and bipolars | psrr | psrr_10k_db 44.23383, psrr_1m_db 28.62662 | measured | build/crossings/psrr/spec/psrr/fast_mos_wcs |
