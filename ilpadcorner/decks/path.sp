* ilpadcorner path ${path} of ${top} at ${corner}
${header}
.include ${cells}

* supplies
Vvdd vdd 0 ${vdd}
Viovdd iovdd 0 ${iovdd}

* stimuli
${stimuli}

* cells of the path and every load on its nets
${instances}

* board loads
${loads}
${precharge}
.control
set num_threads=1
option noinit
option temp=${temp}
save ${saves}
echo ilpc-point ${point}
${transient}
${measures}
echo ilpc-end ${point}
echo ilpc-session-end
.endc
.end
