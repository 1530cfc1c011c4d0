# Liberty samples

These two files are the L flavour of the CI sample, NAND2xp5_ASAP7_75t_L, XNOR2xp5_ASAP7_75t_L and INVx2_ASAP7_75t_L, at tt_0p70 and ss_0p50. They are generated, not edited: `make samples` runs the sample characterisation and copies build/sample/lib/tt_0p70/epoch_asap7_L_tt_0p70.lib and build/sample/lib/ss_0p50/epoch_asap7_L_ss_0p50.lib here. The committed copies come from `epoch-sentry run --sample` at commit a21b6ce, and signoff's rebuilt check holds them against every sample run of `make check`.

NAND2xp5_ASAP7_75t_L and XNOR2xp5_ASAP7_75t_L carry LVF at ss_0p50 (`ocv_sigma_*` with `sigma_type : early_and_late`, and the moment tables `ocv_std_dev_*`, `ocv_mean_shift_*` and `ocv_skewness_*`). XNOR2xp5_ASAP7_75t_L also shows the conditional arcs of a cell whose pins are negative unate in one side state and positive unate in the other, each with its `when` and `sdf_cond`.
