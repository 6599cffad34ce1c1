Transconductor transfer curve for the large-signal model
* The runner places the model lines, .temp, .param vdd, the cells, the parameter
* drain_v and the replica of the transconductor's fingers (drain rd, gate rg)
* after this title.

* The replica at a fixed drain voltage
Vgate rg 0 0
Vdrain rd 0 {drain_v}

.control
dc vgate 0 1.4 2m
let id = -i(vdrain)
wrdata transfer.txt id
let points = length(id)
echo "points = $&points"
.endc
.end
