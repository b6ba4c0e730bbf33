* Guelift lane

.subckt gl_lane IN EN BOOST OUT VDDL VDDH VSS

* input gate, B = NOT (IN AND EN)
XMg1 B IN g1 VSS sg13_lv_nmos w=1.6u l=0.13u as=0.54p ad=0.29p ps=3.9u pd=1.96u     $ stack of two; IN stays under 10 fF
XMg2 g1 EN VSS VSS sg13_lv_nmos w=1.6u l=0.13u as=0.29p ad=0.54p ps=1.96u pd=3.9u
XMg3 B IN VDDL VDDL sg13_lv_pmos w=2.0u l=0.13u as=0.54p ad=0.54p ps=3.9u pd=3.9u    $ charges GB through the B precharge
XMg4 B EN VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.3u pd=1.3u    $ EN at VDDH holds it hard off

* true input, A = IN AND EN
XMa1 A B VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.1u pd=3.1u
XMa2 A B VDDL VDDL sg13_lv_pmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.7u pd=8.7u     $ charges GA through the A precharge

* kick enables in VDDH, A kicks until OUT rises and B until it falls
XMe1 BOOSTN BOOST VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.3u pd=1.3u
XMe2 BOOSTN BOOST VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.3u pd=1.3u
XMe3 KEA OUT VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.3u pd=1.3u
XMe4 KEA BOOSTN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.3u pd=1.3u
XMe5 KEA OUT ke5 VDDH sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.11p ps=1.9u pd=0.96u
XMe6 ke5 BOOSTN VDDH VDDH sg13_lv_pmos w=0.6u l=0.13u as=0.11p ad=0.20p ps=0.96u pd=1.9u
XMe7 KEB OUTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.3u pd=1.3u
XMe8 KEB BOOSTN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.3u pd=1.3u
XMe9 KEB OUTB ke9 VDDH sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.11p ps=1.9u pd=0.96u
XMe10 ke9 BOOSTN VDDH VDDH sg13_lv_pmos w=0.6u l=0.13u as=0.11p ad=0.20p ps=0.96u pd=1.9u

* kick A, starts once GA has charged
XMka1 KAN GA ka1 VSS sg13_lv_nmos w=1.0u l=0.13u as=0.20p ad=0.11p ps=1.9u pd=0.96u
XMka2 ka1 KEA VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.11p ad=0.20p ps=0.96u pd=1.9u
XMka3 KAN GA VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.9u pd=1.9u   $ kick waits for a nearly charged gate
XMka4 KAN KEA VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.3u pd=1.3u
XMka5 KA KAN VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.9u pd=1.9u
XMka6 KA KAN VDDL VDDL sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.7u pd=6.7u   $ lifts the coupling capacitor

* kick B
XMkb1 KBN GB kb1 VSS sg13_lv_nmos w=1.0u l=0.13u as=0.20p ad=0.11p ps=1.9u pd=0.96u
XMkb2 kb1 KEB VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.11p ad=0.20p ps=0.96u pd=1.9u
XMkb3 KBN GB VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.9u pd=1.9u
XMkb4 KBN KEB VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.3u pd=1.3u
XMkb5 KB KBN VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.9u pd=1.9u
XMkb6 KB KBN VDDL VDDL sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.7u pd=6.7u

* boosted gate A, precharged from A, held at 0 V once the kick has ended
XMpa GA KA A VDDL sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.7u pd=6.7u      $ precharge; its overlap adds to the coupling
XMqa GA VSS A VDDL sg13_lv_pmos w=0.15u l=2.0u as=0.05p ad=0.05p ps=1.0u pd=1.0u      $ keeper, too weak to drain a kick; no stable state leaves GA floating
XMha GA B ha VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.18p ps=2.7u pd=0.96u     $ hold released by B, a stage before A rises
XMhk ha KAN VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.18p ad=0.34p ps=0.96u pd=2.7u   $ and never while KA is high, so no falling kick meets a discharged gate
XCa GA KA cap_cmim w=1.8u l=1.8u                                                         $ 5 fF, coupling ratio about 0.4

* boosted gate B
XMpb GB KB B VDDL sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.7u pd=6.7u
XMqb GB VSS B VDDL sg13_lv_pmos w=0.15u l=2.0u as=0.05p ad=0.05p ps=1.0u pd=1.0u
XMhb GB IN hb VSS sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.11p ps=1.9u pd=0.96u     $ hold released by IN, before B starts to charge GB
XMhl hb KBN VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.11p ad=0.20p ps=0.96u pd=1.9u
XCb GB KB cap_cmim w=1.8u l=1.8u

* latch, X follows A
XMna XB GA VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.7u pd=3.7u      $ beats the limited pull-up at 0.5 V without boost
XMnb X GB VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.7u pd=3.7u
XMla la A VDDH VDDH sg13_lv_pmos w=0.3u l=0.5u as=0.10p ad=0.10p ps=1.3u pd=1.3u      $ limiter, weak while A is high
XMca XB X la VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.3u pd=1.3u
XMlb lb B VDDH VDDH sg13_lv_pmos w=0.3u l=0.5u as=0.10p ad=0.10p ps=1.3u pd=1.3u
XMcb X XB lb VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.3u pd=1.3u
XMclr X ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.3u pd=1.3u     $ clears X while the lane is isolated

* enable inverse
XMen1 ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.3u pd=1.3u
XMen2 ENB EN VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.3u pd=1.3u

* output buffer, OUTB = NOT (X AND EN)
XMo1 OUTB X o1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.11p ps=1.9u pd=0.96u
XMo2 o1 EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.11p ad=0.20p ps=0.96u pd=1.9u
XMo3 OUTB X VDDH VDDH sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMo4 OUTB EN VDDH VDDH sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMo5 OUT OUTB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.9u pd=1.9u   $ drives a buf_1 and 20 fF of wire
XMo6 OUT OUTB VDDH VDDH sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.1u pd=3.1u

* wire estimates
XWa A VSS cparasitic c=1f
XWb B VSS cparasitic c=1f
XWga GA VSS cparasitic c=1f
XWgb GB VSS cparasitic c=1f
XWka KA VSS cparasitic c=1f
XWkb KB VSS cparasitic c=1f
XWx X VSS cparasitic c=1f
XWxb XB VSS cparasitic c=1f
XWob OUTB VSS cparasitic c=1f
XWen ENB VSS cparasitic c=0.5f
.ends gl_lane
