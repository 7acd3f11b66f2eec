DECODER_RTL := rtl/savtx_decoder_cosim.v rtl/savtx_decoder.sv
DECODER_SO := build/decoder/savtx_decoder_cosim.so

.PHONY: decoder
decoder: $(DECODER_SO)

# vlnggen works in the current folder and names the library after the first .v source, so the
# wrapper goes first. It quits with status 0 even when Verilator fails, so the rule checks that the
# library was written.
$(DECODER_SO): $(DECODER_RTL) rtl/decoder.mk
	rm -rf build/decoder
	mkdir -p build/decoder
	cd build/decoder && ngspice vlnggen $(addprefix $(CURDIR)/,$(DECODER_RTL)) < /dev/null > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	test -s $@ || { cat build/decoder/vlnggen.log; echo "vlnggen wrote no $@"; exit 1; }
