# LO GENERATOR CHECKS
LO_GEN_CHECKS = python3 bench/lo_gen_checks.py

.PHONY: lo-gen-checks lo-gen-speed lo-gen-sync lo-gen-release lo-gen-current lo-gen-window lo-gen-tests

# The speed check runs the timing deck, bench/lo_timing.sp, with the real window-line loads.
lo-gen-checks: lo-gen-tests
	$(LO_GEN_CHECKS) speed --corner tt --corner ss_cold --corner ff_hot --fclk 1.6e9 --fclk 0.8e9
	$(LO_GEN_CHECKS) sync --corner tt
	$(LO_GEN_CHECKS) release --corner tt --corner ss_cold --corner ff_hot --fclk 1.6e9 --fclk 0.8e9
	$(LO_GEN_CHECKS) current --corner tt

lo-gen-speed:
	$(LO_GEN_CHECKS) speed --corner ss_cold --fclk 1.6e9

lo-gen-sync:
	$(LO_GEN_CHECKS) sync --corner tt

lo-gen-release:
	$(LO_GEN_CHECKS) release --corner tt

lo-gen-current:
	$(LO_GEN_CHECKS) current --corner tt

# Bisection of the rst_n release against clk_p, about 10 runs a corner and clock; its results set SETUP and HOLD.
lo-gen-window:
	$(LO_GEN_CHECKS) characterize --corner tt --corner ss_cold --corner ff_hot --fclk 1.6e9 --fclk 0.8e9

lo-gen-tests:
	python3 -m pytest -q tests/test_lo_gen_checks.py tests/test_lo_timing.py
