# Seiquad build and checks

CONFIG := signoff/seiquad.toml
CORNER ?= tt

.PHONY: all test signoff ring search loop plots clean

all:
	$(MAKE) -C measure all
	$(MAKE) -C model all

test: all
	$(MAKE) -C measure test
	$(MAKE) -C model test
	$(MAKE) -C rtl lint tb

# Run the whole sign-off, as CI does
signoff: all
	signoff run $(CONFIG)

# Run one bench at one corner while designing
ring search loop: all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Redraw the datasheet plots from the last tt runs of the ring and loop benches
plots:
	python3 doc/plots/make_plots.py --run "tt, signoff sim ring and loop" \
	    --ring build/signoff/seiquad.sim.ring/spec/ring/tt --loop build/signoff/seiquad.sim.loop/spec/loop/tt

clean:
	rm -rf build
