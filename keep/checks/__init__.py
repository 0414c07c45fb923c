"""Our own checks on built layouts and netlists, and the runs of the kit's LVS deck and PCells."""
