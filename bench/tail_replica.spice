* Krummenacher tail replica
* Ten series units on vkt, as in the feedback block, with the drain on node tail.
XMtail1 t1 vkt vdda vdda sg13_lv_pmos w=1u l=1u
XMtail2 t2 vkt t1 vdda sg13_lv_pmos w=1u l=1u
XMtail3 t3 vkt t2 vdda sg13_lv_pmos w=1u l=1u
XMtail4 t4 vkt t3 vdda sg13_lv_pmos w=1u l=1u
XMtail5 t5 vkt t4 vdda sg13_lv_pmos w=1u l=1u
XMtail6 t6 vkt t5 vdda sg13_lv_pmos w=1u l=1u
XMtail7 t7 vkt t6 vdda sg13_lv_pmos w=1u l=1u
XMtail8 t8 vkt t7 vdda sg13_lv_pmos w=1u l=1u
XMtail9 t9 vkt t8 vdda sg13_lv_pmos w=1u l=1u
XMtail10 tail vkt t9 vdda sg13_lv_pmos w=1u l=1u
