Device capacitances on IN at the operating point of the extracted core
.include @header@

* REPLICAS
* Every device with a terminal on IN, copied once for each other net that it touches,
* with its terminals held at the core's operating point. Only that net carries the
* AC source in its copy, so the current into the copy's IN is -jw C from IN to it.
@replicas@

.control
set num_threads=1
ac lin 1 1k 1k
@measures@
.endc
.end
