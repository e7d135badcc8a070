* two units, extracted by Magic: unit 1's gda line couples 84 aF to iop against 70 aF
* everywhere else, and its gnb line 458 aF to ion against 449 aF
.subckt pair2 iop ion dump gpa[1] gpa[0] gna[1] gna[0] gda[1] gda[0] gpb[1] gpb[0] gnb[1] gnb[0] gdb[1] gdb[0]
Cw0 iop gda[0] 40e-18
Cw1 gda[0] iop 30e-18
Cw2 ion gda[0] 71e-18
Cw3 gpa[0] iop 450e-18
Cw4 ion gna[0] 449e-18
Cw5 gpa[0] ion 55e-18
Cw6 iop gna[0] 55e-18
Cw7 gda[0] dump 530e-18
Cw8 dump gpa[0] 25e-18
Cw9 gna[0] dump 25e-18
Cw10 iop gdb[0] 70e-18
Cw11 gdb[0] ion 71e-18
Cw12 iop gpb[0] 450e-18
Cw13 gnb[0] ion 449e-18
Cw14 ion gpb[0] 55e-18
Cw15 gnb[0] iop 55e-18
Cw16 dump gdb[0] 530e-18
Cw17 gpb[0] dump 25e-18
Cw18 dump gnb[0] 25e-18
Cw19 gda[1] iop 84e-18
Cw20 ion gda[1] 71e-18
Cw21 gpa[1] iop 450e-18
Cw22 ion gna[1] 449e-18
Cw23 gpa[1] ion 55e-18
Cw24 iop gna[1] 55e-18
Cw25 gda[1] dump 530e-18
Cw26 dump gpa[1] 25e-18
Cw27 gna[1] dump 25e-18
Cw28 iop gdb[1] 70e-18
Cw29 gdb[1] ion 71e-18
Cw30 iop gpb[1] 450e-18
Cw31 gnb[1] ion 458e-18
Cw32 ion gpb[1] 55e-18
Cw33 gnb[1] iop 55e-18
Cw34 dump gdb[1] 530e-18
Cw35 gpb[1] dump 25e-18
Cw36 dump gnb[1] 25e-18
Cw37 iop ion 1.6e-14
.ends
