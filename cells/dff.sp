* Both latches use clocked feedback, so no node is ratioed against a keeper.
* One clock inverter serves each register to keep the clock load small.
* D enters the master TG directly and the clear acts on the NAND behind it,
* which keeps setup to two stages. The slave input is a clocked inverter, so
* the master node mb sees gate load only.
.subckt dff D CK RB Q QB VDD VSS

* CLOCK PHASE
XNCK ckb CK VSS VSS sg13_lv_nmos w=0.8u l=0.13u ; its fall opens the slave PMOS through ckb's two tile-high tracks
XPCK ckb CK VDD VDD sg13_lv_pmos w=0.45u l=0.13u ; rise not timed, but it ends the overlap of the latches after CK falls

* MASTER, TRANSPARENT WHILE CK IS LOW
XTMN D ckb m VSS sg13_lv_nmos w=0.45u l=0.13u ; setup against hold
XTMP D CK m VDD sg13_lv_pmos w=0.45u l=0.13u ; as XTMN
XNMA mb m mn VSS sg13_lv_nmos w=0.5u l=0.13u as=0.0475p ad=0.17p ps=0.19u pd=1.68u ; two-high stack, sets setup for a rising D
XNMB mn RB VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.076p ps=2.28u pd=0.19u ; wide at no cost to the m load
XPMA mb m VDD VDD sg13_lv_pmos w=0.45u l=0.13u ; sets setup for a falling D
XPMB mb RB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ; clear only, not timed
XNMK1 m CK mk1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0143p ad=0.051p ps=0.19u pd=0.98u ; keeper, minimum
XNMK2 mk1 mb VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.0143p ps=0.98u pd=0.19u ; keeper, minimum
XPMK1 m ckb mk2 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.0143p ad=0.051p ps=0.19u pd=0.98u ; keeper, minimum
XPMK2 mk2 mb VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0143p ps=0.98u pd=0.19u ; keeper, minimum

* SLAVE, CLOCKED INVERTER WHILE CK IS HIGH
XPSI1 si1 mb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.057p ps=1.88u pd=0.19u ; clock-to-Q path, two-high stack, s is wired to both output rows
XPSI2 s ckb si1 VDD sg13_lv_pmos w=0.8u l=0.13u as=0.076p ad=0.272p ps=0.19u pd=2.28u ; as XPSI1, and wider, since the s tap beside XPSI1 in the tile limits it
XNSI2 s CK si2 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.0475p ad=0.17p ps=0.19u pd=1.68u ; as XPSI1
XNSI1 si2 mb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.0475p ps=1.68u pd=0.19u ; as XPSI1
XNSF sb s VSS VSS sg13_lv_nmos w=0.4u l=0.13u ; sb's fall sets the rising Q, and sb runs down to the keeper
XPSF sb s VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; as XNSF, for the falling Q
XNSK1 s ckb sk1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0143p ad=0.051p ps=0.19u pd=0.98u ; keeper, minimum
XNSK2 sk1 sb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum
XNSK3 sk1 rbb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; clears the slave while CK is low
XPSK1 s CK sk2 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.0143p ad=0.051p ps=0.19u pd=0.98u ; keeper, minimum
XPSK2 sk2 sb sk3 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.0143p ad=0.0143p ps=0.19u pd=0.19u ; keeper, minimum
XPSK3 sk3 rbb VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0143p ps=0.98u pd=0.19u ; keeper, minimum
XNRB rbb RB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; clear only, not timed
XPRB rbb RB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ; clear only, not timed

* OUTPUTS
XNQB QB s VSS VSS sg13_lv_nmos w=0.4u l=0.13u ; two gate loads and a short wire
XPQB QB s VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; as XNQB
XNQ Q sb VSS VSS sg13_lv_nmos w=0.4u l=0.13u ; as XNQB
XPQ Q sb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; as XNQB
.ends
