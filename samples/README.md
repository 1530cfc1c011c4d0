# Liberty samples

These two files are the L flavour of the CI sample, NAND2xp5_ASAP7_75t_L, XNOR2xp5_ASAP7_75t_L and INVx2_ASAP7_75t_L, at tt_0p70 and ss_0p50. They are generated, not edited: `make samples` runs the sample characterisation, the Monte Carlo gate and the between-point check, and copies build/sample/lib/tt_0p70/epoch_asap7_L_tt_0p70.lib and build/sample/lib/ss_0p50/epoch_asap7_L_ss_0p50.lib here. signoff's rebuilt check holds them against every sample run of `make check`.

XNOR2xp5_ASAP7_75t_L shows the conditional arcs of a cell whose pins are negative unate in one side state and positive unate in the other, each with its `when` and `sdf_cond`. NAND2xp5_ASAP7_75t_L and XNOR2xp5_ASAP7_75t_L are characterised with LVF at ss_0p50, but the between-point check left the LVF of every one of their pins out, because the written sigma missed 5% of the sigma computed between grid points (reports/lvf_between.md, signoff/pending). The files therefore hold no `ocv_*` groups.
