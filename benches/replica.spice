* REPLICA OF THE SQUARERS' FEEDBACK DIODE
.subckt feedback_replica replica
XMreplica1 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica2 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica3 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica4 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica5 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica6 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica7 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica8 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica9 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica10 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica11 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica12 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica13 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica14 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica15 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica16 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica17 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica18 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica19 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica20 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends
