# tests/cases

Records written by the project for its tests: wrdata files garbled on purpose, each of which
meas.records.read must refuse with a RecordError (tests/test_meas.py).

| file | what is wrong |
|---|---|
| empty.txt | no bytes |
| header_only.txt | the header line and no samples |
| no_header.txt | samples with no line of vector names |
| truncated.txt | the last row stops after its time value |
| nan.txt | a NaN sample |
| not_a_number.txt | a value that is not a number |
| missing_column.txt | no column `out`, which a response needs |
| unsorted.txt | time goes back |

Inputs of layout/dnw.py, the project's own extraction of corr_mult's pocket junctions
(tests/test_dnw.py):

| file | what it is |
|---|---|
| dnw_base.spice | a small netlist in the form that signoff extract writes |
| dnw.pockets | one pocket on the inner node A1, one on the port Z |
| dnw_garbled.pockets | a line with five fields: refused |
| dnw_empty.pockets | comments and no pocket: refused |
| dnw_unknown_body.pockets | a body that is no net of the netlist: refused |

Logs in the forms that the logic bench's Icarus programs print (bench/logic/), read by
meas/logic.py (tests/test_logic.py):

| file | what it is |
|---|---|
| logic_tb_pass.log | one case, no failure: failures 0 |
| logic_tb_fail.log | two mismatch lines: failures 2 |
| logic_tb_missing_case.log | one of two planned cases run, counted as a failure: failures 1 |
| logic_tb_garbled.log | a line of no known form: refused |
| logic_tb_two_figures.log | the figure line twice: refused |
| logic_tb_no_end.log | no end marker: refused |
| logic_tb_miscount.log | a mismatch line with failures 0: refused |
| logic_reset_pass.log | every sample taken, nothing unknown, every copy right: unknowns 0, wrong results 0 |
| logic_reset_unknown.log | one unknown bit: unknowns 1 |
| logic_reset_wrong.log | a copy with no window and DONE unknown at the end: unknowns 1, wrong results 1 |
| logic_reset_short.log | 31 of 32 samples taken: refused |
| logic_reset_missing_result.log | 8 results said given, 7 result lines: refused |
| logic_reset_twice.log | one copy's result line twice, another's missing: refused |
| logic_reset_wrong_miscount.log | a wrong result line with wrong results 0: refused |

Results of the model's block decks (model/blocks.py, tests/test_model.py): a log of the deck sw_c
as ngspice leaves it, and garbled copies that blocks.figures must refuse with a BlockError:

| file | what it is |
|---|---|
| model_sw_c.log | the figures of sw_c among ngspice's own lines: read |
| model_sw_c_missing.log | c_long_pf left out |
| model_sw_c_garbled.log | c_open_pf = 5.15.73 |
| model_sw_c_nan.log | gleak_ps = nan |
| model_sw_c_twice.log | c_short_pf printed twice |
| model_sw_c_empty_value.log | c_open_pf with no value |
| model_sw_g_truncated.txt | a wrdata record of g(t) whose last row stops after its time |

Input of meas/datasheet.py (tests/test_docs_gen.py): datasheet_values.csv, a few rows of a
signoff run's spec/values.csv in its own form (three corners of response, feedthrough's mean -/+
3 sigma, three mismatch samples of response_samples), taken from the CI run of commit c66b068.

Records of one mismatch sample of the feedthrough bench in the forms that a signoff run folder
holds them, read by meas/samples.py (tests/test_samples.py); the logs are cut from the samples
of a run at ss, 1.71 V, 85 C on commit d2f811d:

| file | what it is |
|---|---|
| samples_post_ok.log | the post script's five figures of a sample that ran: read |
| samples_post_garbled.log | a line of no known form among the figures: a failure |
| samples_post_missing.log | out_margin_mv left out: a failure |
| samples_post_nan.log | feedthrough_pct = nan: a failure |
| samples_run_ok.log | ngspice's lines of a sample that ran (a diode's IKR warning kept) |
| samples_run_stopped.log | ngspice's lines of sample 26, whose operating point failed: a failure |
| samples_deck.sp | a deck's head with the seed that signoff sets |
