* VREF must enter the operating window and stay there
.meas tran t_vref when v(vref)=1.14 rise=1
.meas tran vref_in_us param='t_vref*1e6'
.meas tran vref_v avg v(vref) from={ramp+35u} to={ramp+40u}
.meas tran vref_min_v min v(vref) from={ramp+30u} to={ramp+40u}
.meas tran vref_max_v max v(vref) from={ramp+30u} to={ramp+40u}
