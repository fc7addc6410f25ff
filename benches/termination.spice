Termination pad capacitance bench
vcc vcc 0 {vcc}

xdut pad_p pad_n vcc 0 rx_term

* drive the pads in antiphase through DC blocks, so each keeps its own bias
* The centre tap then sits at AC ground and each pad shows the load that a differential
* signal sees. With the other pad grounded instead, the tap's decoupling reactance seen
* through 50 ohm would read as some hundreds of fF of extra pad capacitance.
vdrv_p drv_p 0 dc 0 ac 0.5
vdrv_n drv_n 0 dc 0 ac 0.5 180
cblock_p drv_p pad_p 1
cblock_n drv_n pad_n 1

.control
op
let supply_ma = -i(vcc) * 1000
echo "vcc_ma = $&supply_ma"

foreach freq 0.1g 2g 8g
  ac lin 1 $freq $freq
  let v_p = v(pad_p)
  let i_p = -i(vdrv_p)
  let v_n = v(pad_n)
  let i_n = -i(vdrv_n)
  wrdata padcap.dat v_p i_p v_n i_n
  set appendwrite
end
* report the CPU time of this ngspice process
shell python3 $ROOT/kerla/cputime.py ngspice
.endc
.end
