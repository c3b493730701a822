Core resistors of the hbm_out bench: R_O, and R_S3 as two units with one turned over
* The kit's resistor as a head and a body in series
.subckt sky130_fd_pr__res_high_po_1p41 r0 r1 b l=1
rhead r0 rb 100
rbody rb r1 900
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 l=1 w=1
C1 c0 c1 1p
.ends
.include cells.spice
.subckt top rfout s3 vss
XCORE rfout s3 vss nahla_core
.ends
.param zap=1
V1 rfout 0 pwl(0 0 10n {2*zap} 20n 0)
V2 s3 0 pwl(0 0 10n {-0.5*zap} 20n 0)
XDUT rfout s3 0 top
.options savecurrents

.control
set num_threads=1
tran 0.1n 20n
write hbm_out_pos.raw
alterparam zap=-1.5
reset
tran 0.1n 20n
write hbm_out_neg.raw
.endc
.end
