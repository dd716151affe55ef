*ng_script
* poly body temperature coefficients
* Sourced after poly_bodies.sp, with poly_top set to the bodies' instance path
* (b.xdut, say) and poly_bodies to one of its lists. A body that is not in the
* netlist stops the run with ngspice's own error.
.control
let poly_count = 0
foreach body $poly_bodies
  alter {$poly_top}.{$body}.brbody tc1 = $&poly_tc1
  alter {$poly_top}.{$body}.brbody tc2 = $&poly_tc2
  alter {$poly_top}.{$body}.brbody dtemp = $&poly_dtemp
  let poly_count = poly_count + 1
end
echo "poly_temperature $&poly_count bodies under $poly_top"
.endc
