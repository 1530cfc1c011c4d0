# Drift cases: each patch is applied to a copy of the tree, whose CI sample is
# run and compared with the committed baseline. The diff must find drift, and
# no figure of a corner under `still` may move. The reltol cases step the
# nominal rule's reltol from the bench's 3e-5 towards ngspice's default.

[[case]]
name = "ss_0p50_at_0p45"
patch = "ss_0p50_at_0p45.patch"
about = "the corner set of the CI sample with its ss_0p50 corner simulated at 0.45 V"
still = ["tt_0p70"]

[[case]]
name = "reltol_1e-4"
patch = "reltol_1e-4.patch"
about = "the nominal rule at reltol = 1e-4"
still = []

[[case]]
name = "reltol_2e-4"
patch = "reltol_2e-4.patch"
about = "the nominal rule at reltol = 2e-4"
still = []

[[case]]
name = "reltol_3e-4"
patch = "reltol_3e-4.patch"
about = "the nominal rule at reltol = 3e-4"
still = []

[[case]]
name = "reltol_1e-3"
patch = "reltol_1e-3.patch"
about = "the nominal rule at reltol = 1e-3, ngspice's default"
still = []
