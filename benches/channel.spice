Channel insertion loss bench
.include ../channel/channel.spice

* differential 50 ohm source, 1 V EMF
vsrc_p src_p 0 dc 0 ac 0.5
vsrc_n src_n 0 dc 0 ac 0.5 180
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50

xdut in_p in_n out_p out_n channel

* 50 ohm load per side, no pads
rload_p out_p 0 50
rload_n out_n 0 50

.control
ac lin 1 8g 8g
let sdd21 = 2 * (v(out_p) - v(out_n))
let loss = -db(sdd21)
echo "loss_db = $&loss"
* report the CPU time of this ngspice process
shell python3 $ROOT/kerla/cputime.py ngspice
.endc
.end
