* part.spice  included piece
.model part_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_ctrl.vvp"]
