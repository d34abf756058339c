# Short benches at the crossings of the ranges, run by hand outside CI

# for example: make crossings CROSSINGS_BENCHES=read CROSSINGS_CORNERS=ff_hot_1v62
CROSSINGS_BENCHES ?=
CROSSINGS_CORNERS ?=

# Each run is one ngspice thread, two at a time. The table lands in build/crossings/crossings.md.
.PHONY: crossings
crossings: all
	$(PYTHON) mk/crossings.py --jobs 2 \
	  $(if $(CROSSINGS_BENCHES),--benches "$(CROSSINGS_BENCHES)") \
	  $(if $(CROSSINGS_CORNERS),--corners "$(CROSSINGS_CORNERS)")
