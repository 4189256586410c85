# cutrail

This package holds the measurement code of cutrail_ldo. The bench decks write their waveforms and sweeps as tables in their run folder, and `python3 -m cutrail.post BENCH [FOLDER]` turns them into the figures that signoff judges. The folder defaults to `$SIGNOFF_DIR`. The trim procedure is a command bench of its own, `python3 -m cutrail.trim`, and `make datasheet` draws the datasheet's curves (`python3 -m cutrail.plots SPEC_FOLDER OUT_FOLDER`) and writes its table of characteristics and its trim table (`python3 -m cutrail.datasheet SPEC_FOLDER CHARACTERISTICS TRIM_TABLE`) from the spec folder of a whole `signoff run signoff/ldo.toml`.

## Tables

A deck writes each table with `wrdata` under `set wr_singlescale` and `set wr_vecnames`, or with `echo` in the same layout. The first line names the columns and every further line holds one row of numbers. Complex values go in two real columns, `NAME_re` and `NAME_im`. A missing file or column, a table without rows, a ragged row, a word that is not a number, NaN and inf all stop the bench.

## Operating-point check

Before it measures, the post checks the last row of every table that has the columns `vptat vref vout vkick vdd`, and every `op_*.dat` in the folder. The reg bench is also checked at the last sample before its load step, and the trim bench at every DC point. A bench folder with no checked table fails, and so does a `run.log` that is missing or shows ngspice's transient fallback.

| Quantity | Passes when |
|---|---|
| vptat | within ±40% of 2·NF·(kT/q)·ln 8, NF = 1.018 |
| vref | within 0.600 V ±6% |
| vout | within 1.200 V ±6% |
| vkick | below 0.1 V |

The temperature comes from a `tempc` column where the table has one, otherwise from `SIGNOFF_TEMP`. The trim bench, which sets its own temperatures, writes `tempc` into its tables.

## Benches

| Bench | Files | Figures |
|---|---|---|
| reg | reg_tran.dat (time iload and the check columns), reg_dc.dat (vsup iload and the check columns) | vout_0ma_v, vout_5ma_v, vout_err_pct, load_reg_mv_per_ma, line_reg_0ma_mv_per_v, line_reg_5ma_mv_per_v |
| startup | startup_noload.dat, startup_load.dat (time vsup and the check columns) | settle_us, vref_settle_us, vout_peak_v |
| step | step_tran.dat (time iload and the check columns) | undershoot_mv, overshoot_mv, settle_rise_us, settle_fall_us |
| power | power_tran.dat (time isupply and the check columns) | power_uw |
| psrr | psrr_ac.dat (frequency vout_re vout_im vdd_re vdd_im), op_psrr.dat | psrr_10k_db, psrr_1m_db |
| loop | loop_L_v.dat, loop_L_i.dat and op_L.dat for L in 0ma 100ua 500ua 1ma 5ma and gate_L | pm_L_deg, fc_L_hz, pm_gate_L_deg, gain_10k_5ma_db |
| bgloop | the same files for ptat and ctat | pm_ptat_deg, pm_ctat_deg, fc_ptat_hz, fc_ctat_hz |
| codes | codes.txt (code vout), op tables | span_pct, step_max_pct, nonmonotonic_steps |
| restart | restart_steady.dat (time vsup and the check columns), which must start in the zero-current state with the kick firing | vout_final_v, vref_final_v, vout_peak_v (from 2 us, when the clamps let go) |
| slowramp | slowramp_R.dat for R in 10us 100us 1ms (time vsup and the check columns) | vout_peak_R_v, ptat_peak_R, vout_final_v |
| ramps | ramps_S_T.dat (time vsup vhold and the check columns) and ramps_S_T_final.dat (time vsup and the check columns) for S in 2.7 3.6 and T in -40 125; the first holds VOUT to its core state only, the second to the trim range | release_C_v, vout_peak_C_v, vout_final_C_v, settle_C_pct for C in 2v7_cold 2v7_hot 3v6_cold 3v6_hot, vout_peak_v, settle_pct |
| supply | supply_0ma.dat, supply_5ma.dat (time vsup and the check columns) | excursion_0ma_mv, excursion_5ma_mv, excursion_mv, vout_peak_v |
| toggle | toggle_R_L.dat for R in 1mhz 10mhz and L in 0ma 5ma (time vsup and the check columns) | deviation_pct, deviation_mv, mean_shift_mv |
| noise | noise_L.dat (frequency density) and op_L.dat for L in 0ma 5ma | density_F_L_nv for F in 1k 10k 100k, rms_L_uv from 10 Hz to 100 kHz |
| trimwrite | settled_codeC.dat (the check columns and pin0 to pin4), trimwrite_codeC.dat (time, the check columns and pin0 to pin4) for C in 0 31 | vout_before_codeC_v, vout_settled_codeC_v, vout_written_codeC_v, error_codeC_pct, error_pct |
| rectify | rectify_R_L.dat for R in steady33 1mhz steady36 10mhz and L in 0ma 5ma (time ifilter vsummed and the check columns) | shift_R_L_mv for R in 1mhz 10mhz, shift_mv, filter_shift_mv, resistance_gohm |
| sense | sense_5ma_v.dat, sense_5ma_i.dat, the same for open_5ma, op_5ma.dat | gain_max_L, gain_max_L_hz, phase_max_L_deg, positive_gain_max_L for L in 5ma open_5ma |
| powerdown | powerdown_tran.dat (time ven ipin isupply and the check columns), regulating at its first row | current_ua, discharge_us, pin_current_na |
| wakeup | wakeup_0ma.dat, wakeup_5ma.dat (time ven and the check columns), each starting in the zero-current state with the kick firing | settle_L_us, vout_peak_L_v for L in 0ma 5ma, settle_us, vout_peak_v |
| enable | enable_pulse.dat (time ven and the check columns), regulating at its first row, and enable_ramp.dat (time vsup ven and the check columns), starting in the zero-current state with the kick firing | pulse_low_us, pulse_final_v, pulse_peak_v, ramp_final_v, ramp_peak_v, ramp_settle_us |

The trim write bench powers up at code 16 and writes code 0 or 31 on the pins 300 us later. Its settled value is an operating point at the new code, where the reference filter passes the summing node to VREF. The pins are read as high above half of VDD, and the code must hold 16 from the end of the ramp until it changes once to the new code. VOUT is read 200 us after the first sample at another code, and its error is the distance from the settled value as a share of it. Every operating point here is checked without the trim range, since codes 0 and 31 lie at its ends.

The rectify bench holds VREF at three levels 2 mV apart around the summing node and records XMR's channel current into VREF as `ifilter`. The post averages it over the last 2 us of each level, two toggle periods at 1 MHz, and a parabola through the levels finds where the average is zero. shift_R_L_mv is that level under the toggles less the same level in the steady run at the toggle's high supply (steady33 for 1mhz, steady36 for 10mhz), and shift_mv the largest in size. filter_shift_mv leaves out the summing node's own mean shift over the last 2 us, so it is what the filter itself rectifies. resistance_gohm is the inverse slope of the averaged current at the crossing of steady33 at no load.

The loop files come from Middlebrook's double injection at a node split into y, the driver's side, and x, the side it drives. The voltage run has its AC source from y to x with + at x and writes `vx vy`. The current run injects into the node and writes `ix iy`, the currents from the node into the x side and into the y side. Loads 0ma, 100ua and 5ma are required, and the others are measured when present. The sense bench uses the same injection files at the sense input, with the main loop closed (5ma) and held open (open_5ma).

The power-down benches time everything from EN's edges, where EN crosses half its swing. The power-down current is the supply's mean current over 20 us from 200 us after EN falls, and the discharge the time until VOUT stays below 0.1 V. EN's own current is read at the operating point before it falls. The wake-up settling runs from EN's rising edge until VOUT stays within 2% of its final value. The EN pulse and the ramp with EN low print their final values as the restart bench does, also when the regulator stayed off, and the ramp's EN edge must follow the end of the supply ramp.

The step bench times the settling into 1% of VOUT after each load edge, from the last sample before the edge to the final value before the next edge. The supply's excursions are VOUT's largest distance, from the first supply edge on, from its value just before that edge, since the 5 mA run ramps its load up at the start. The toggle bench measures over the second half of each toggle: the largest distance of VOUT from 1.200 V, and the shift of its mean from its value before the toggling, the larger in size of the four.

## Trim bench

The trim runs in one ngspice process so that a mismatch sample keeps one draw throughout. At 27 C, 3.3 V and no load it measures VOUT at code 16, takes the code that the step table in `trim_table.py` expects nearest 1.200 V, measures that code and its two neighbours and keeps the nearest. With that code it sweeps temperature from 27 C down to -40 C and up to 125 C at 2.7, 3.3 and 3.6 V, each with no load and with a resistor that draws 5 mA at 1.2 V. Each sweep starts after a reset from the operating-point hints at 27 C (doc/notes/trim-dc-sweeps.md). The deck and its tables, `trim_search.dat` and one `trim_sweep_*.dat` for each sweep, stay in `$SIGNOFF_DIR`.

| Figure | Meaning |
|---|---|
| code | the chosen code |
| vout_untrimmed_v | VOUT at code 16, 27 C, 3.3 V, no load |
| vout_err_pct | largest distance of VOUT from 1.200 V over the sweeps |
| vout_max_v, vout_min_v | extremes of VOUT over the sweeps |
| vref_drift_ppm | box drift of VREF from -40 to 125 C at 3.3 V and no load |
| vout_drift_ppm | box drift of VOUT over the same sweep |
| load_shift_mv | VOUT at 5 mA less VOUT at no load, at 27 C and 3.3 V |
| retried_points | points that needed a second or third attempt |

A sweep that stops short is tried again in the same process. At 3.3 V the retry takes finer temperature steps. At 2.7 and 3.6 V it starts from the 3.3 V hints just past 27 C and ramps the supply to the sweep's own value by 27 C, so that every point starts from the one before, first with four and then with sixteen times finer steps. Only the rows at the sweep's own supply are kept, and a sample whose last attempt fails is refused.

## Bandgap bench

`python3 -m cutrail.bandgap` is the command bench of the drawn core's configuration, signoff/bgr_core.toml. It simulates the bandgap alone at 3.3 V in one ngspice process, with VREF unloaded and IBIAS sunk by a diode-connected sg13_hv_nmos of the size that ldo_ea uses. At 27 C it measures VREF at all 32 codes, keeps the code whose VREF lies nearest 0.600 V and sweeps temperature at that code from 27 C down to -40 C and up to 125 C. The supply, the trim pins, the operating-point hints, the retries and the log check are those of the trim bench. Every point must pass the operating-point check without the VOUT column. The deck and its tables, `bandgap_search.dat`, `bandgap_sweep_cold.dat` and `bandgap_sweep_hot.dat`, stay in `$SIGNOFF_DIR`.

| Figure | Meaning |
|---|---|
| code | the code whose VREF lies nearest 0.600 V at 27 C |
| vref_untrimmed_v | VREF at code 16, 27 C |
| vref_27c_v | VREF at the chosen code, 27 C |
| vref_max_v, vref_max_tempc | highest VREF over the sweep and its temperature |
| vref_min_v, vref_min_tempc | lowest VREF over the sweep and its temperature |
| vref_drift_ppm | (vref_max_v - vref_min_v) / (0.600 V · 165 K) |
| retried_points | points that needed a second attempt |

The trim bench refers its drift to VREF at 27 C rather than to 0.600 V, so at the same code and the same VREF its figure is lower by the share that VREF at 27 C lies above 0.600 V.

## Stress bench

`python3 -m cutrail.stress` is a command bench. It runs the 10 us start-up ramp at no load and 5 mA, VDD stepping between 2.7 and 3.6 V with 10 ns edges at no load and 5 mA, and the zero-state restart, maps every MOS and npn13G2 of the flattened netlist to its terminal nets, and prints the largest |Vgs|, |Vgd| and |Vds| of each MOS class and the largest junction voltages of the npn13G2. `stress_devices.txt` in the run folder lists every device, worst first, with the case that gave each figure.

## Model bench

`python3 -m cutrail.model` fits the Verilog-A model in model/ at the corner and holds it against the transistors (doc/model.rst). It runs four ngspice decks in `$SIGNOFF_DIR` at 3.3 V. The bandgap deck runs bgr with its real neighbours at all 32 codes at 27 C and from -40 to 125 C at codes 8 and 24, and reads the currents of R1, R2 and R3 from the rppd devices, which it finds in bgr_core of `$SIGNOFF_NETLIST` by their nets. The block deck runs each bgr_amp, ldo_pass and its divider alone, and the last deck ldo_ea alone at no load and 5 mA. The fit writes `model_parameters.json`. The trim bench's deck then trims the transistor regulator and sweeps it at 3.3 V, and the compiled model runs at all 32 codes over the same temperatures at 0 and 5 mA. Every point of the bandgap run and every compared point must pass the operating-point check, and an amplifier sweep that crosses its operating output other than once stops the bench.

| Figure | Meaning |
|---|---|
| vout_err_mv | largest \|VOUT(model) - VOUT(transistors)\| at the transistors' code over temperature at 0 and 5 mA |
| vref_err_mv | the same for VREF at no load |
| code, model_code | the production code of the transistors and of the model |
| vref_drift_ppm | box drift of the model's VREF at its own code, referred to VREF at 27 C |
| r2_over_r1 | R2 over R1 at code 16 and 27 C |
| nf, ea_ev, xis, ptat_nf | the stack's Vbe law and the PTAT voltage's emission coefficient |
| ptat_offset_uv, ctat_offset_uv | the bgr_amp offsets at 27 C |
| ea_offset_0ma_uv, ea_offset_5ma_uv, ea_gain_db | the error amplifier at 27 C |
| fit_* | the largest residual of each fit |
| retried_points | bandgap and trim points that needed a second attempt |

`python3 -m cutrail.model_yield PARAMETERS FOLDER`, which `make yield` runs, prints the model's VOUT at every code and temperature and the trimmed accuracy over 10,000 mismatch samples drawn from cutrail.budget.mismatch_sigmas(), with both error amplifier offsets built from one draw per device pair of `error_amplifier_terms()`. `python3 -m cutrail.samples SPEC_FOLDER CORNER` prints the same spreads from the trim bench's mismatch samples.

## Comparison of two runs

`python3 -m cutrail.compare CONFIG SCHEMATIC_CSV EXTRACTED_CSV` reads the spec/values.csv of two runs and
prints, for every row of the configuration and its included limits, the worst value on each netlist with
the condition that gave it. The worst is the value with the least margin to the row's limits. A run with
no value at a condition where the other has one says so in its cell. `make compare` runs it on the
schematic run of `make schematic` and the last `signoff run`.

## Tests

Install `requirements.txt` and run `python3 -m pytest tests` from the project root. The trim and bandgap tests run ngspice on the behavioural stand-ins in `tests/cases/trim` and `tests/cases/bandgap`, whose answers are known in closed form.

## Error budget

`python3 -m cutrail.budget` prints the error budget of VOUT, and `python3 -m cutrail.budget --table` the step table that `trim_table.py` holds. Both run on a DC model of bgr_core. Its npn13G2 follow the kit's VBIC card and temperature law, R1 is the network that the netlist draws with the kit's rppd law, and the mirrors, amplifiers and divider are ideal until a mismatch contributor is put into them. `kit.py` reads the device sizes from cells/ and the mismatch, rppd and VBIC figures from the kit's ngspice library, and a missing instance, parameter or unreadable expression raises ValueError. The switches' on-resistance and the devices' gm and drain current come from operating points of the schematic regulator and are listed at the top of `budget.py`.

`mismatch_sigmas()` returns one sigma of each contributor under the names that the behavioural model takes.

| Name | Unit | Contributor |
|---|---|---|
| area_error | relative | stack B's area over stack A's, summed over both levels |
| ptat_offset, ctat_offset | V | input offset of each bgr_amp |
| ptat_mirror_error | relative | M1 over M2 |
| ptat_copy_error | relative | M3 over M2 |
| ctat_copy_error | relative | M7 over M6, with the degeneration |
| r1_error, r2_error, r3_error | relative | R1's network at code 16, R2, R3 |
| ea_offset_0ma, ea_offset_5ma | V | error amplifier offset at VFB, no load and 5 mA |
| divider_error | relative | the divider's gain |

The trim is applied to the model as production applies it, by scaling R1's conductance until VOUT at 27 C is back at its nominal value. The document "Error budget of VOUT" gives the table and its comparison with the mismatch runs.
