cgm_bias
========

cgm_bias is a beta-multiplier constant-gm bias. Its output vbp sets the gate of the DCO's supply header, and vbn is a spare NMOS bias. The core is an NMOS pair with a 1:4 fin ratio and an ideal source resistor under the wide device, closed by a 1:1 PMOS mirror. The gate of the PMOS diode is vbp.

The PMOS mirror devices have four fins each and carry about 45 uA, so vdd - vbp is 0.50 to 0.52 V at every corner. This keeps the DCO header well on, so it drops only about 35 mV and most of the supply stays across the ring. The bias current is four times that of a minimum design, which lets vbp recover within a nanosecond or so from the kick it gets through the header's gate-drain capacitance when the ring starts.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 0.7 V supply and ground
   * - en
     - input
     - 1 runs the bias; 0 pulls vbp to vdd and vbn to ground, so every current is off
   * - vbp
     - output
     - PMOS gate bias for the DCO header
   * - vbn
     - output
     - spare NMOS gate bias

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - NN1
     - nmos_rvt, 8 fins
     - unit diode of the multiplier
   * - NN2
     - nmos_rvt, 32 fins
     - K = 4 against NN1
   * - R1
     - 1.25 kOhm x res_scale
     - sets gm, and with it about 45 uA a branch
   * - NP3, NP4
     - pmos_rvt, 4 fins each
     - mirror; a small device at this current keeps vdd - vbp large, so the header is light
   * - NS1
     - nmos_rvt, 1 fin
     - start-up: pulls vbp down while the core carries no current
   * - NS2, Rst
     - nmos_rvt, 2 fins; 400 kOhm x res_scale
     - start-up sense: once vbn rises, NS2 pulls the start-up gate low against Rst (under 2 uA)
   * - NPoff, NNoff, NNst
     - 1 fin each
     - disable: vbp to vdd, vbn and the start-up gate to ground
   * - NPen, NNen
     - 1 fin each
     - enable inverter

The cell has 11 transistors.

Start-up
--------

With no current in the core, vbn is low, NS2 is off and Rst holds the start-up gate high, so NS1 pulls vbp down and current starts to flow. The testbench ramps the supply from zero in 1 ns with en already high. Without NS1 the core was found to wait about 400 ns for leakage to start it, so the testbench reports startup_ok = 1 only when vbn is within 10 mV of its final value 20 ns after the ramp.

Results
-------

signoff sim cgm_bias at each corner (schematic, transistors). The testbench (benches/cgm_bias.sp) loads vbp with the DCO header's gate (1500 fins) and vbn with a 2-fin NMOS gate. ibias_ua is the whole supply current of the cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - vbp_v
     - 0.184
     - 0.143
     - 0.233
   * - vbn_v
     - 0.409
     - 0.397
     - 0.409
   * - ibias_ua
     - 92.7
     - 75.0
     - 107.0
   * - startup_ok
     - 1
     - 1
     - 1
