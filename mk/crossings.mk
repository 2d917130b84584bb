# Crossings of the supply, temperature and passive ranges, run outside CI

CROSSING_CORNERS := ff_hot_low,ff_cold_high,tt_vdda_low,tt_vddd_low,ss_cold_vddd_low,ff_hot_wcs,ss_cold_bcs
CROSSING_BENCHES := trim zout idle swap settling

.PHONY: crossings

# Run each block's shortest bench at every crossing
crossings: setup all
	mkdir -p build
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		--out build/crossings > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status
