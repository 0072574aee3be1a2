* another trim, a test case
.param vtune_trim = {0.123}
