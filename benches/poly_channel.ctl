*ng_script
* poly body temperature coefficients of one channel
* Sourced after poly_bodies.sp, with poly_channel set to the path of a citrel_analog
* instance (b.xdut, say). The drawn core's bodies have a list of their own.
.control
set poly_top = $poly_channel
set poly_bodies = ( $poly_citrel_analog )
source benches/poly_temperature.ctl
set poly_top = {$poly_channel}.xcore
set poly_bodies = ( $poly_citrel_core )
source benches/poly_temperature.ctl
.endc
