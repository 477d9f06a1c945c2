* two_threads: deliberate test bug, the thread setting comes after the analysis
* The deck check must reject this deck: its operating point runs on two
* threads, before the setting is read.
V1 a 0 1
R1 a 0 1k
.control
op
set num_threads=1
.endc
.end
