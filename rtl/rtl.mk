# ---------------------------------------------------------------------------
# rtl.mk  --  Verilator build of the sequencer for d_cosim
# ---------------------------------------------------------------------------

RTL_SOURCES := rtl/selftest_cosim.sv rtl/selftest.sv
RTL_BUILD   := build/rtl
RTL_LIBRARY := $(RTL_BUILD)/selftest.so
RTL_TOP     := selftest_cosim
RTL_JOBS    ?= 2

.PHONY: rtl rtl-clean

rtl: $(RTL_LIBRARY)

# vlnggen names its library after the first argument that ends in .v and
# writes a hidden ".so" when there is none, so the wrapper is handed to it
# under the name selftest.v. The build starts from an empty folder because
# vlnggen refuses to run beside a stale inputs.h.
$(RTL_LIBRARY): $(RTL_SOURCES) rtl/rtl.mk
	rm -rf $(RTL_BUILD)
	mkdir -p $(RTL_BUILD)
	cp rtl/selftest_cosim.sv $(RTL_BUILD)/selftest.v
	cd $(RTL_BUILD) && ngspice vlnggen -- -j $(RTL_JOBS) -Wall -Wno-DECLFILENAME \
	    --top-module $(RTL_TOP) selftest.v $(abspath rtl/selftest.sv) \
	    < /dev/null > vlnggen.log 2>&1
	@test -f $@ || { tail -30 $(RTL_BUILD)/vlnggen.log; echo "rtl: $@ was not built"; exit 1; }

rtl-clean:
	rm -rf $(RTL_BUILD)
