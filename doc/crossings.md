# Crossings

The specification's corners pair slow transistors with cold, low supply and worst-case passives, and fast
transistors with hot, high supply and best-case passives. The crossings below pair them the other ways.
Each block's shortest bench runs once at each, bgloop for the bandgap, psrr for the regulator and restart
for the start-up from the zero-current state, and every run passes the same operating-point and log
checks as in sign-off. The figures are recorded here and judged by no row.

`make crossings` runs them from crossings/ldo_crossings.toml, a configuration kept outside signoff/
because CI runs every configuration there. It gives the five crossings as corners of their own, since
`--at` moves only the temperature and the supply of the specification's corners, and then writes
build/crossings/table.md with cutrail/crossings.py.

The table comes from one `make crossings` on commit 4b33117, with every leaf and bgr_core as schematics.

| Condition | Bench | Figures (schematic) | Status | Run |
|---|---|---|---|---|
| ss, 125 C, 2.7 V, worst-case passives and bipolars | bgloop | pm_ptat_deg 77.09181, fc_ptat_hz 245992.7, pm_ctat_deg 91.14925, fc_ctat_hz 305813.1 | measured | build/crossings/bgloop/spec/bgloop/slow_hot |
| ff, -40 C, 3.6 V, best-case passives and bipolars | bgloop | pm_ptat_deg 69.15026, fc_ptat_hz 417620.8, pm_ctat_deg 73.07439, fc_ctat_hz 1508323 | measured | build/crossings/bgloop/spec/bgloop/fast_cold |
| ff, 125 C, 2.7 V, best-case passives and bipolars | bgloop | pm_ptat_deg 70.47176, fc_ptat_hz 340523.2, pm_ctat_deg 81.02713, fc_ctat_hz 445293.3 | measured | build/crossings/bgloop/spec/bgloop/fast_hot_low |
| ss, -40 C, 2.7 V, best-case passives and bipolars | bgloop | pm_ptat_deg 70.63078, fc_ptat_hz 396949.2, pm_ctat_deg 84.59859, fc_ctat_hz 689979.7 | measured | build/crossings/bgloop/spec/bgloop/slow_mos_bcs |
| ff, 125 C, 3.6 V, worst-case passives and bipolars | bgloop | pm_ptat_deg 74.96028, fc_ptat_hz 274521.9, pm_ctat_deg 99.2393, fc_ctat_hz 487829.9 | measured | build/crossings/bgloop/spec/bgloop/fast_mos_wcs |
| ss, 125 C, 2.7 V, worst-case passives and bipolars | psrr | psrr_10k_db 77.69073, psrr_1m_db 55.37955 | measured | build/crossings/psrr/spec/psrr/slow_hot |
| ff, -40 C, 3.6 V, best-case passives and bipolars | psrr | psrr_10k_db 70.15448, psrr_1m_db 46.71574 | measured | build/crossings/psrr/spec/psrr/fast_cold |
| ff, 125 C, 2.7 V, best-case passives and bipolars | psrr | psrr_10k_db 83.57391, psrr_1m_db 42.43803 | measured | build/crossings/psrr/spec/psrr/fast_hot_low |
| ss, -40 C, 2.7 V, best-case passives and bipolars | psrr | psrr_10k_db 84.81013, psrr_1m_db 45.55508 | measured | build/crossings/psrr/spec/psrr/slow_mos_bcs |
| ff, 125 C, 3.6 V, worst-case passives and bipolars | psrr | psrr_10k_db 64.49945, psrr_1m_db 56.11019 | measured | build/crossings/psrr/spec/psrr/fast_mos_wcs |
| ss, 125 C, 2.7 V, worst-case passives and bipolars | restart | vout_final_v 1.207165, vref_final_v 0.6035806, vout_peak_v 1.207319 | measured | build/crossings/restart/spec/restart/slow_hot |
| ff, -40 C, 3.6 V, best-case passives and bipolars | restart | vout_final_v 1.195822, vref_final_v 0.5978764, vout_peak_v 1.196135 | measured | build/crossings/restart/spec/restart/fast_cold |
| ff, 125 C, 2.7 V, best-case passives and bipolars | restart | vout_final_v 1.193416, vref_final_v 0.5967198, vout_peak_v 1.193617 | measured | build/crossings/restart/spec/restart/fast_hot_low |
| ss, -40 C, 2.7 V, best-case passives and bipolars | restart | vout_final_v 1.196807, vref_final_v 0.5983988, vout_peak_v 1.199919 | measured | build/crossings/restart/spec/restart/slow_mos_bcs |
| ff, 125 C, 3.6 V, worst-case passives and bipolars | restart | vout_final_v 1.207137, vref_final_v 0.6035407, vout_peak_v 1.207394 | measured | build/crossings/restart/spec/restart/fast_mos_wcs |

Every block works at every crossing, and every run is measured. The psrr bench at ss, -40 C and 2.7 V
with best-case passives and bipolars, which found no operating point before the reference filter and the
divider changed, now solves from its hints and gives 84.8 dB at 10 kHz.
