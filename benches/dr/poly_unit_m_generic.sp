* kit poly unit with m, beside a generic poly resistor with m

* one unit and four in parallel as one instance, 0.1 V across each
va a 0 dc 0.1
xone a one VSS sky130_fd_pr__res_high_po_0p35 l=5.02
vone one 0 dc 0
xfour a four VSS sky130_fd_pr__res_high_po_0p35 l=5.02 m=4
vfour four 0 dc 0
xgeneric a generic VSS sky130_fd_pr__res_high_po w=0.35 l=3 m=2
vgeneric generic 0 dc 0
vss VSS 0 dc 0

.control
op
let r_one = 0.1/i(vone)
let r_four = 0.1/i(vfour)
let ratio = r_one/r_four
echo "one_unit_ohm = $&r_one"
echo "four_units_ohm = $&r_four"
echo "m_seen = $&ratio"

* CPU time of this run
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
