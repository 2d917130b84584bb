* Nictri stack margins of slice 0

.control
* print Vds - Vdsat of both stacks at code +16
alter vcode dc = 16
op
let margin_pmos_source = abs(@n.xdut.xarray.xslice0.xmpcs.nsg13_lv_pmos[vds]) - @n.xdut.xarray.xslice0.xmpcs.nsg13_lv_pmos[vdss]
let margin_pmos_switch = abs(@n.xdut.xarray.xslice0.xswitch.xmpsp.nsg13_lv_pmos[vds]) - @n.xdut.xarray.xslice0.xswitch.xmpsp.nsg13_lv_pmos[vdss]
let margin_pmos_cascode = abs(@n.xdut.xarray.xslice0.xswitch.xmpcp.nsg13_lv_pmos[vds]) - @n.xdut.xarray.xslice0.xswitch.xmpcp.nsg13_lv_pmos[vdss]
let margin_nmos_source = @n.xdut.xarray.xslice0.xmncs.nsg13_lv_nmos[vds] - @n.xdut.xarray.xslice0.xmncs.nsg13_lv_nmos[vdss]
let margin_nmos_switch = @n.xdut.xarray.xslice0.xswitch.xmnsn.nsg13_lv_nmos[vds] - @n.xdut.xarray.xslice0.xswitch.xmnsn.nsg13_lv_nmos[vdss]
let margin_nmos_cascode = @n.xdut.xarray.xslice0.xswitch.xmncn.nsg13_lv_nmos[vds] - @n.xdut.xarray.xslice0.xswitch.xmncn.nsg13_lv_nmos[vdss]
print margin_pmos_source margin_pmos_switch margin_pmos_cascode
print margin_nmos_source margin_nmos_switch margin_nmos_cascode
let vdump_v = v(xdut.vdump)
print vdump_v
.endc
