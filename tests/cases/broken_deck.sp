A deck that fails: it instantiates a subcircuit that does not exist
.include header.spice
Vdd vdd 0 {vdd}
X1 a vdd 0 no_such_block
R1 a 0 1k
.control
set num_threads=1
op
echo "v_a = $&v(a)"
quit
.endc
.end
