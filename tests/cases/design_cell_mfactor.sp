* test cell: XD1 carries m=2
.subckt other A B
XA1 A B A B sg13_lv_nmos w=9u l=9u as=1p ad=1p ps=1u pd=1u
.ends other
.subckt bitcell WL BL BLB VDD VSS
XA1 BL WL Q VSS sg13_lv_nmos w=0.15u l=3u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XA2 BLB WL QB VSS sg13_lv_nmos w=0.15u l=3u as=0.0435p
+ ad=0.0435p ps=0.88u pd=0.88u ; second half on a continuation line
XD1 Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u m=2
XD2 QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XU1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XU2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
.ends bitcell
