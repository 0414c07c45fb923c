Latch PMOS currents and a minimum NMOS for comparison

.include conditions.cir
.include latch.cir

* Both nodes at VSS put both PMOS in saturation with both NMOS off
vdd vdd 0 3.3
vss vss 0 0
vout out 0 0
vva va 0 0
xlatch vdd vss out va latch

vgate gate 0 3.3
vdrain drain 0 3.3
xreference drain gate vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

.control
set num_threads=1
foreach level 3.3 5.5 $&stress
  alter vdd $level
  alter vgate $level
  alter vdrain $level
  op
  * Drain currents are taken because at 5.5 V some of the NMOS current leaves through the bulk
  let inv2_pmos = i(vout)
  let inv3_pmos = i(vva)
  let reference = -i(vdrain)
  echo RESULT level=$level inv2_pmos=$&inv2_pmos inv3_pmos=$&inv3_pmos reference_nmos=$&reference
end
.endc

.end
