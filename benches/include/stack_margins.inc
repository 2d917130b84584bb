* Nictri stack margins of slice 0

.control
* print Vds - Vdsat of both stacks and both boosters at code +16
alter vcode dc = 16
op
let margin_pmos_source = abs(@n.xdut.xarray.xslice0.xmpcs.nsg13_lv_pmos[vds]) - @n.xdut.xarray.xslice0.xmpcs.nsg13_lv_pmos[vdss]
let margin_pmos_switch = abs(@n.xdut.xarray.xslice0.xmpsp.nsg13_lv_pmos[vds]) - @n.xdut.xarray.xslice0.xmpsp.nsg13_lv_pmos[vdss]
let margin_nmos_source = @n.xdut.xarray.xslice0.xmncs.nsg13_lv_nmos[vds] - @n.xdut.xarray.xslice0.xmncs.nsg13_lv_nmos[vdss]
let margin_nmos_switch = @n.xdut.xarray.xslice0.xmnsn.nsg13_lv_nmos[vds] - @n.xdut.xarray.xslice0.xmnsn.nsg13_lv_nmos[vdss]
print margin_pmos_source margin_pmos_switch margin_nmos_source margin_nmos_switch
let margin_pboost_input = @n.xdut.xarray.xslice0.xmbpa.nsg13_lv_nmos[vds] - @n.xdut.xarray.xslice0.xmbpa.nsg13_lv_nmos[vdss]
let margin_pboost_fold = abs(@n.xdut.xarray.xslice0.xmbpf.nsg13_lv_pmos[vds]) - @n.xdut.xarray.xslice0.xmbpf.nsg13_lv_pmos[vdss]
let margin_pboost_cascode = abs(@n.xdut.xarray.xslice0.xmbpc.nsg13_lv_pmos[vds]) - @n.xdut.xarray.xslice0.xmbpc.nsg13_lv_pmos[vdss]
let margin_pboost_load = @n.xdut.xarray.xslice0.xmbpk.nsg13_lv_nmos[vds] - @n.xdut.xarray.xslice0.xmbpk.nsg13_lv_nmos[vdss]
print margin_pboost_input margin_pboost_fold margin_pboost_cascode margin_pboost_load
let margin_nboost_input = abs(@n.xdut.xarray.xslice0.xmbna.nsg13_lv_pmos[vds]) - @n.xdut.xarray.xslice0.xmbna.nsg13_lv_pmos[vdss]
let margin_nboost_fold = @n.xdut.xarray.xslice0.xmbnf.nsg13_lv_nmos[vds] - @n.xdut.xarray.xslice0.xmbnf.nsg13_lv_nmos[vdss]
let margin_nboost_cascode = @n.xdut.xarray.xslice0.xmbnc.nsg13_lv_nmos[vds] - @n.xdut.xarray.xslice0.xmbnc.nsg13_lv_nmos[vdss]
let margin_nboost_load = abs(@n.xdut.xarray.xslice0.xmbnk.nsg13_lv_pmos[vds]) - @n.xdut.xarray.xslice0.xmbnk.nsg13_lv_pmos[vdss]
print margin_nboost_input margin_nboost_fold margin_nboost_cascode margin_nboost_load
let vdump_v = v(xdut.vdump)
let ps_v = v(xdut.xarray.xslice0.ps)
let ns_v = v(xdut.xarray.xslice0.ns)
let rp_v = v(xdut.xarray.xslice0.rp)
let rn_v = v(xdut.xarray.xslice0.rn)
print vdump_v ps_v ns_v rp_v rn_v
.endc
