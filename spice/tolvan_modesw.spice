* ==============================================================================
* tolvan_modesw.spice   Mode switches for the switched pairs
* ==============================================================================

.subckt tolvan_modesw ON4A ON4A_B ON4B ON4B_B ON5 ON5_B ON6 ON6_B ON10 ON10_B Q3 Q3_B
+ VAF VAQ VB GA1S GA4A GB4A GA4AS GA4B GB4B GA4BS GA5 GB5 GA6 GB6 GA10 GB10 GA11 GB11
+ VDD VSS

* ------------------------------------------------------------------------------
* Switched half of R1, VAQ for Q codes 0 to 7, VB above
* ------------------------------------------------------------------------------

XMPQ1S    GA1S   Q3      VAQ   VDD  sky130_fd_pr__pfet_01v8  W=4    L=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMNQ1S    GA1S   Q3_B    VAQ   VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPB1S    GA1S   Q3_B    VB    VDD  sky130_fd_pr__pfet_01v8  W=4    L=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMNB1S    GA1S   Q3      VB    VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Pair R4A, gate A from VAQ
* ------------------------------------------------------------------------------

* The lines sit at 1.1 to 1.9 V, so the PMOS half carries the gate. W=4 gives
* 1.3 to 2.3 kOhm at ss with the line at 1.3 to 1.5 V.
XMPA4A    GA4A   ON4A_B  VAQ   VDD  sky130_fd_pr__pfet_01v8  W=4    L=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMNA4A    GA4A   ON4A    VAQ   VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPB4A    GB4A   ON4A_B  VB    VDD  sky130_fd_pr__pfet_01v8  W=4    L=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMNB4A    GB4A   ON4A    VB    VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* Opened pair, both gates to VSS
XMDA4A    GA4A   ON4A_B  VSS   VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDB4A    GB4A   ON4A_B  VSS   VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* Switched half, gate A from GA1S
XMPA4AS   GA4AS  ON4A_B  GA1S  VDD  sky130_fd_pr__pfet_01v8  W=4    L=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMNA4AS   GA4AS  ON4A    GA1S  VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDA4AS   GA4AS  ON4A_B  VSS   VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Pair R4B, gate A from VAQ
* ------------------------------------------------------------------------------

XMPA4B    GA4B   ON4B_B  VAQ   VDD  sky130_fd_pr__pfet_01v8  W=4    L=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMNA4B    GA4B   ON4B    VAQ   VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPB4B    GB4B   ON4B_B  VB    VDD  sky130_fd_pr__pfet_01v8  W=4    L=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMNB4B    GB4B   ON4B    VB    VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* Opened pair, both gates to VSS
XMDA4B    GA4B   ON4B_B  VSS   VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDB4B    GB4B   ON4B_B  VSS   VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* Switched half, gate A from GA1S
XMPA4BS   GA4BS  ON4B_B  GA1S  VDD  sky130_fd_pr__pfet_01v8  W=4    L=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMNA4BS   GA4BS  ON4B    GA1S  VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDA4BS   GA4BS  ON4B_B  VSS   VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Pair R5, gate A from VAF
* ------------------------------------------------------------------------------

XMPA5     GA5    ON5_B   VAF   VDD  sky130_fd_pr__pfet_01v8  W=4    L=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMNA5     GA5    ON5     VAF   VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPB5     GB5    ON5_B   VB    VDD  sky130_fd_pr__pfet_01v8  W=4    L=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMNB5     GB5    ON5     VB    VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* Opened pair, both gates to VSS
XMDA5     GA5    ON5_B   VSS   VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDB5     GB5    ON5_B   VSS   VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Pair R6, gate A from VAF
* ------------------------------------------------------------------------------

XMPA6     GA6    ON6_B   VAF   VDD  sky130_fd_pr__pfet_01v8  W=4    L=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMNA6     GA6    ON6     VAF   VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPB6     GB6    ON6_B   VB    VDD  sky130_fd_pr__pfet_01v8  W=4    L=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMNB6     GB6    ON6     VB    VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* Opened pair, both gates to VSS
XMDA6     GA6    ON6_B   VSS   VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDB6     GB6    ON6_B   VSS   VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Notch correction R10, gate A from VAF, notch and all-pass
* ------------------------------------------------------------------------------

XMPA10    GA10   ON10_B  VAF   VDD  sky130_fd_pr__pfet_01v8  W=4    L=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMNA10    GA10   ON10    VAF   VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPB10    GB10   ON10_B  VB    VDD  sky130_fd_pr__pfet_01v8  W=4    L=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMNB10    GB10   ON10    VB    VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* Opened pair, both gates to VSS
XMDA10    GA10   ON10_B  VSS   VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDB10    GB10   ON10_B  VSS   VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* All-pass correction R11, gate A from VAF, switched with R4B
* ------------------------------------------------------------------------------

XMPA11    GA11   ON4B_B  VAF   VDD  sky130_fd_pr__pfet_01v8  W=4    L=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMNA11    GA11   ON4B    VAF   VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPB11    GB11   ON4B_B  VB    VDD  sky130_fd_pr__pfet_01v8  W=4    L=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMNB11    GB11   ON4B    VB    VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* Opened pair, both gates to VSS
XMDA11    GA11   ON4B_B  VSS   VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDB11    GB11   ON4B_B  VSS   VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

CwGA1S    GA1S   VSS     30f
CwGA4A    GA4A   VSS     30f
CwGA4AS   GA4AS  VSS     30f
CwGB4A    GB4A   VSS     30f
CwGA4B    GA4B   VSS     30f
CwGA4BS   GA4BS  VSS     30f
CwGB4B    GB4B   VSS     30f
CwGA5     GA5    VSS     30f
CwGB5     GB5    VSS     30f
CwGA6     GA6    VSS     30f
CwGB6     GB6    VSS     30f
CwGA10    GA10   VSS     30f
CwGB10    GB10   VSS     30f
CwGA11    GA11   VSS     30f
CwGB11    GB11   VSS     30f

.ends tolvan_modesw
