* mid-rail reference from the bench, through its output resistance
vvcm vcm_source 0 {vdd/2}
rvcm vcm_source vcm 200
