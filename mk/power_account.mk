# The power account, run by hand outside CI: the power bench at tt on its analysis deck, which
# saves every macro node and device charge, and the script that reads the run

ACCOUNT_OUT ?= build/power-account
ACCOUNT_RUN := $(ACCOUNT_OUT)/spec/power/tt

# signoff sim exits 1 when a row is missed, as power_margin is, so exit 1 is let through. The
# script fails by itself on a run that left no raw file or no figures.
.PHONY: power-account
power-account: all | deps
	signoff sim $(CONFIG) power --corner tt --out $(ACCOUNT_OUT) -j 1 \
	  -D power_deck=benches/power_account.sp || test $$? -eq 1
	$(PYTHON) benches/power_account.py account $(ACCOUNT_RUN) > $(ACCOUNT_OUT)/account.txt
	cat $(ACCOUNT_OUT)/account.txt
