* row.spice : CK row of sixteen bit slices on Metal3
* ============================================================================
* row.spice : CK row of sixteen bit slices on Metal3
* ============================================================================
* The wire is 16 pi segments of 19.7 um at 0.2 um width, 103 mohm/sq
* (Metal3 at its highest sheet resistance). cseg brings the CK net to about
* 95 fF with the sixteen extracted clock pins.

.subckt garc_ckrow CK T RST_N Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 CKF VDD VSS cseg=3.87f rseg=10.1

RW0  CK   ck0  {rseg}
CWA0  CK   VSS  {cseg / 2}
CWB0  ck0  VSS  {cseg / 2}
XB0   ck0  T RST_N Q0 VDD VSS garc_cntbit_1
RW1  ck0  ck1  {rseg}
CWA1  ck0  VSS  {cseg / 2}
CWB1  ck1  VSS  {cseg / 2}
XB1   ck1  T RST_N Q1 VDD VSS garc_cntbit_1
RW2  ck1  ck2  {rseg}
CWA2  ck1  VSS  {cseg / 2}
CWB2  ck2  VSS  {cseg / 2}
XB2   ck2  T RST_N Q2 VDD VSS garc_cntbit_1
RW3  ck2  ck3  {rseg}
CWA3  ck2  VSS  {cseg / 2}
CWB3  ck3  VSS  {cseg / 2}
XB3   ck3  T RST_N Q3 VDD VSS garc_cntbit_1
RW4  ck3  ck4  {rseg}
CWA4  ck3  VSS  {cseg / 2}
CWB4  ck4  VSS  {cseg / 2}
XB4   ck4  T RST_N Q4 VDD VSS garc_cntbit_1
RW5  ck4  ck5  {rseg}
CWA5  ck4  VSS  {cseg / 2}
CWB5  ck5  VSS  {cseg / 2}
XB5   ck5  T RST_N Q5 VDD VSS garc_cntbit_1
RW6  ck5  ck6  {rseg}
CWA6  ck5  VSS  {cseg / 2}
CWB6  ck6  VSS  {cseg / 2}
XB6   ck6  T RST_N Q6 VDD VSS garc_cntbit_1
RW7  ck6  ck7  {rseg}
CWA7  ck6  VSS  {cseg / 2}
CWB7  ck7  VSS  {cseg / 2}
XB7   ck7  T RST_N Q7 VDD VSS garc_cntbit_1
RW8  ck7  ck8  {rseg}
CWA8  ck7  VSS  {cseg / 2}
CWB8  ck8  VSS  {cseg / 2}
XB8   ck8  T RST_N Q8 VDD VSS garc_cntbit_1
RW9  ck8  ck9  {rseg}
CWA9  ck8  VSS  {cseg / 2}
CWB9  ck9  VSS  {cseg / 2}
XB9   ck9  T RST_N Q9 VDD VSS garc_cntbit_1
RW10 ck9  ck10 {rseg}
CWA10 ck9  VSS  {cseg / 2}
CWB10 ck10 VSS  {cseg / 2}
XB10  ck10 T RST_N Q10 VDD VSS garc_cntbit_1
RW11 ck10 ck11 {rseg}
CWA11 ck10 VSS  {cseg / 2}
CWB11 ck11 VSS  {cseg / 2}
XB11  ck11 T RST_N Q11 VDD VSS garc_cntbit_1
RW12 ck11 ck12 {rseg}
CWA12 ck11 VSS  {cseg / 2}
CWB12 ck12 VSS  {cseg / 2}
XB12  ck12 T RST_N Q12 VDD VSS garc_cntbit_1
RW13 ck12 ck13 {rseg}
CWA13 ck12 VSS  {cseg / 2}
CWB13 ck13 VSS  {cseg / 2}
XB13  ck13 T RST_N Q13 VDD VSS garc_cntbit_1
RW14 ck13 ck14 {rseg}
CWA14 ck13 VSS  {cseg / 2}
CWB14 ck14 VSS  {cseg / 2}
XB14  ck14 T RST_N Q14 VDD VSS garc_cntbit_1
RW15 ck14 CKF  {rseg}
CWA15 ck14 VSS  {cseg / 2}
CWB15 CKF  VSS  {cseg / 2}
XB15  CKF  T RST_N Q15 VDD VSS garc_cntbit_1
.ends
