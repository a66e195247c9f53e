* ----------------------------------------------------------------------------
* header_tt.spice  Corner header as signoff writes it, tt
* ----------------------------------------------------------------------------
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.include /kit/models/sg13g2_bondpad.lib
.option seed=1 
.temp 27
.param vdd=1.2
