* ---------------------------------------------------------------------------
* header_periphery.spi : bench stand-in for the periphery on VVDD
* ---------------------------------------------------------------------------
* 50 chains of 15 inverters, 1500 devices of 1 um on VVDD, wells on VDD.
* Half the chains start from a high input, half from a low one, as the
* pins and the ISO-forced gates leave them in power-down.
* Junctions: single contacted diffusion, ad = as = w*0.29, pd = ps = 2*(w+0.29).

.subckt header_inv A Y VVDD VDD VSS
XP    Y     A     VVDD  VDD   sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XN    Y     A     VSS   VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
.ends

.subckt header_chain A VVDD VDD VSS
X0   A     N1    VVDD VDD VSS header_inv
X1   N1    N2    VVDD VDD VSS header_inv
X2   N2    N3    VVDD VDD VSS header_inv
X3   N3    N4    VVDD VDD VSS header_inv
X4   N4    N5    VVDD VDD VSS header_inv
X5   N5    N6    VVDD VDD VSS header_inv
X6   N6    N7    VVDD VDD VSS header_inv
X7   N7    N8    VVDD VDD VSS header_inv
X8   N8    N9    VVDD VDD VSS header_inv
X9   N9    N10   VVDD VDD VSS header_inv
X10  N10   N11   VVDD VDD VSS header_inv
X11  N11   N12   VVDD VDD VSS header_inv
X12  N12   N13   VVDD VDD VSS header_inv
X13  N13   N14   VVDD VDD VSS header_inv
X14  N14   N15   VVDD VDD VSS header_inv
.ends

.subckt header_periphery HIGH LOW VVDD VDD VSS
XC0   HIGH VVDD VDD VSS header_chain
XC1   LOW  VVDD VDD VSS header_chain
XC2   HIGH VVDD VDD VSS header_chain
XC3   LOW  VVDD VDD VSS header_chain
XC4   HIGH VVDD VDD VSS header_chain
XC5   LOW  VVDD VDD VSS header_chain
XC6   HIGH VVDD VDD VSS header_chain
XC7   LOW  VVDD VDD VSS header_chain
XC8   HIGH VVDD VDD VSS header_chain
XC9   LOW  VVDD VDD VSS header_chain
XC10  HIGH VVDD VDD VSS header_chain
XC11  LOW  VVDD VDD VSS header_chain
XC12  HIGH VVDD VDD VSS header_chain
XC13  LOW  VVDD VDD VSS header_chain
XC14  HIGH VVDD VDD VSS header_chain
XC15  LOW  VVDD VDD VSS header_chain
XC16  HIGH VVDD VDD VSS header_chain
XC17  LOW  VVDD VDD VSS header_chain
XC18  HIGH VVDD VDD VSS header_chain
XC19  LOW  VVDD VDD VSS header_chain
XC20  HIGH VVDD VDD VSS header_chain
XC21  LOW  VVDD VDD VSS header_chain
XC22  HIGH VVDD VDD VSS header_chain
XC23  LOW  VVDD VDD VSS header_chain
XC24  HIGH VVDD VDD VSS header_chain
XC25  LOW  VVDD VDD VSS header_chain
XC26  HIGH VVDD VDD VSS header_chain
XC27  LOW  VVDD VDD VSS header_chain
XC28  HIGH VVDD VDD VSS header_chain
XC29  LOW  VVDD VDD VSS header_chain
XC30  HIGH VVDD VDD VSS header_chain
XC31  LOW  VVDD VDD VSS header_chain
XC32  HIGH VVDD VDD VSS header_chain
XC33  LOW  VVDD VDD VSS header_chain
XC34  HIGH VVDD VDD VSS header_chain
XC35  LOW  VVDD VDD VSS header_chain
XC36  HIGH VVDD VDD VSS header_chain
XC37  LOW  VVDD VDD VSS header_chain
XC38  HIGH VVDD VDD VSS header_chain
XC39  LOW  VVDD VDD VSS header_chain
XC40  HIGH VVDD VDD VSS header_chain
XC41  LOW  VVDD VDD VSS header_chain
XC42  HIGH VVDD VDD VSS header_chain
XC43  LOW  VVDD VDD VSS header_chain
XC44  HIGH VVDD VDD VSS header_chain
XC45  LOW  VVDD VDD VSS header_chain
XC46  HIGH VVDD VDD VSS header_chain
XC47  LOW  VVDD VDD VSS header_chain
XC48  HIGH VVDD VDD VSS header_chain
XC49  LOW  VVDD VDD VSS header_chain
.ends
