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

The table comes from one `make crossings` on the schematic, with the cells of the supply hold.

| Condition | Bench | Figures (schematic) | Status | Run |
|---|---|---|---|---|
| ss, 125 C, 2.7 V, worst-case passives and bipolars | bgloop | pm_ptat_deg 76.62797, fc_ptat_hz 245961.9, pm_ctat_deg 90.60578, fc_ctat_hz 305518.4 | measured | build/crossings/bgloop/spec/bgloop/slow_hot |
| ff, -40 C, 3.6 V, best-case passives and bipolars | bgloop | pm_ptat_deg 68.46611, fc_ptat_hz 418794.4, pm_ctat_deg 72.75684, fc_ctat_hz 1468005 | measured | build/crossings/bgloop/spec/bgloop/fast_cold |
| ff, 125 C, 2.7 V, best-case passives and bipolars | bgloop | pm_ptat_deg 70.17618, fc_ptat_hz 340924.1, pm_ctat_deg 80.38075, fc_ctat_hz 444486.8 | measured | build/crossings/bgloop/spec/bgloop/fast_hot_low |
| ss, -40 C, 2.7 V, best-case passives and bipolars | bgloop | pm_ptat_deg 70.18354, fc_ptat_hz 397696.9, pm_ctat_deg 83.65885, fc_ctat_hz 687811.7 | measured | build/crossings/bgloop/spec/bgloop/slow_mos_bcs |
| ff, 125 C, 3.6 V, worst-case passives and bipolars | bgloop | pm_ptat_deg 74.28121, fc_ptat_hz 274803.5, pm_ctat_deg 98.39021, fc_ctat_hz 485708 | measured | build/crossings/bgloop/spec/bgloop/fast_mos_wcs |
| ss, 125 C, 2.7 V, worst-case passives and bipolars | psrr | psrr_10k_db 46.97998, psrr_1m_db 64.89988 | measured | build/crossings/psrr/spec/psrr/slow_hot |
| ff, -40 C, 3.6 V, best-case passives and bipolars | psrr | psrr_10k_db 57.20541, psrr_1m_db 53.78177 | measured | build/crossings/psrr/spec/psrr/fast_cold |
| ff, 125 C, 2.7 V, best-case passives and bipolars | psrr | psrr_10k_db 50.86758, psrr_1m_db 57.36542 | measured | build/crossings/psrr/spec/psrr/fast_hot_low |
| ss, -40 C, 2.7 V, best-case passives and bipolars | psrr | failed: Error: Transient op failed, timestep too small | failed | build/crossings/psrr/spec/psrr/slow_mos_bcs |
| ff, 125 C, 3.6 V, worst-case passives and bipolars | psrr | psrr_10k_db 50.24641, psrr_1m_db 64.04773 | measured | build/crossings/psrr/spec/psrr/fast_mos_wcs |
| ss, 125 C, 2.7 V, worst-case passives and bipolars | restart | vout_final_v 1.207382, vref_final_v 0.6036886 | measured | build/crossings/restart/spec/restart/slow_hot |
| ff, -40 C, 3.6 V, best-case passives and bipolars | restart | vout_final_v 1.195701, vref_final_v 0.5978077 | measured | build/crossings/restart/spec/restart/fast_cold |
| ff, 125 C, 2.7 V, best-case passives and bipolars | restart | vout_final_v 1.193704, vref_final_v 0.596867 | measured | build/crossings/restart/spec/restart/fast_hot_low |
| ss, -40 C, 2.7 V, best-case passives and bipolars | restart | vout_final_v 1.195597, vref_final_v 0.597793 | measured | build/crossings/restart/spec/restart/slow_mos_bcs |
| ff, 125 C, 3.6 V, worst-case passives and bipolars | restart | vout_final_v 1.207501, vref_final_v 0.6037093 | measured | build/crossings/restart/spec/restart/fast_mos_wcs |

Every block works at every crossing but one run. The psrr bench at ss, -40 C and 2.7 V with best-case
passives and bipolars found no operating point: gmin and source stepping failed and the transient
operating point stopped with 'Timestep too small', so the run printed nothing. The restart bench at the
same crossing starts the regulator from its zero-current state and ends at 1.1956 V, so the circuit
runs there, and the failure is the psrr deck's DC solve from its hints. The same bench converged at that
crossing before the supply hold and the resistor bias floors were added to bgr_core. It stays listed in
signoff/pending until the solve converges.
