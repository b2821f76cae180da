unit_source_tile, four live units at 4 uA, one current per output
* fields between at signs are filled in by python3 -m padweave.tile_mismatch
.lib @models@ @section@
* ngspice 45 reseeds from the process id after it reads .spiceinit, so a seed
* set there never reaches agauss. the seed must go in as an option of the deck.
.option seed=@seed@
.temp 27
.include @netlist@

vdda vdda 0 1.8
vssa vssa 0 0
vbc vbc 0 0.79
vbp vbp 0 {1.8 - @vsg@}
vout0 out0 0 0.4
vout1 out1 0 0.4
vout2 out2 0 0.4
vout3 out3 0 0.4
xtile vdda vssa vbp vbc out0 out1 out2 out3 unit_source_tile

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vbp @vgate_low@ @vgate_high@ @vgate_step@
wrdata @out@ i(vout0) i(vout1) i(vout2) i(vout3)
quit
.endc
.end
