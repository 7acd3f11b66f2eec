DECODER_RTL := rtl/savtx_decoder_cosim.v rtl/savtx_decoder.sv
DECODER_SO := build/decoder/savtx_decoder_cosim.so
DECODER_SO_Q := build/decoder/savtx_decoder_cosim_q.so

.PHONY: decoder
decoder: $(DECODER_SO) $(DECODER_SO_Q)

# vlnggen works in the current folder and names the library after the first .v source, so the
# wrapper goes first. It quits with status 0 even when Verilator fails, so the rule checks that the
# library was written.
$(DECODER_SO): $(DECODER_RTL) rtl/decoder.mk
	rm -rf build/decoder
	mkdir -p build/decoder
	cd build/decoder && ngspice vlnggen $(addprefix $(CURDIR)/,$(DECODER_RTL)) < /dev/null > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	test -s $@ || { cat build/decoder/vlnggen.log; echo "vlnggen wrote no $@"; exit 1; }

# The pair's second decoder: d_cosim keeps one record of the outputs for each library file, so
# channel Q loads a copy, not a link.
$(DECODER_SO_Q): $(DECODER_SO)
	cp $< $@
