pfet_01v8 unit source at 4 uA, one device, drain held at the cascode node
* fields between at signs are filled in by python3 -m padweave.characterise
.lib @models@ @section@
* ngspice 45 reseeds from the process id after it reads .spiceinit, so a seed
* set there never reaches agauss. the seed must go in as an option of the deck.
.option seed=@seed@
.temp @temp@

vsource s 0 @supply@
vgate g 0 {@supply@ - @vsg@}
vdrain d 0 {@supply@ - @vsd@}
xunit d g s s sky130_fd_pr__pfet_01v8 w=@w@ l=@l@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vgate @vgate_low@ @vgate_high@ @vgate_step@
wrdata @out@ i(vdrain)
quit
.endc
.end
