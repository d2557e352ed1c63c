yosys -import

set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build [expr {[info exists ::env(SEQ_BUILD)] ? $::env(SEQ_BUILD) : "build/seq"}]
set source [file dirname [info script]]/sram_seq.sv
set sense_fast [expr {[info exists ::env(SEQ_SAE_FAST)] ? $::env(SEQ_SAE_FAST) : 3}]
set sense_slow [expr {[info exists ::env(SEQ_SAE_SLOW)] ? $::env(SEQ_SAE_SLOW) : 5}]

# Fillers, decaps, scan and antenna cells are never wanted in this block
set avoid {}
foreach cell {sg13g2_antennanp sg13g2_decap_4 sg13g2_decap_8 sg13g2_fill_1 sg13g2_fill_2
              sg13g2_fill_4 sg13g2_fill_8 sg13g2_sighold sg13g2_slgcp_1 sg13g2_sdfbbp_1
              sg13g2_sdfrbp_1 sg13g2_sdfrbp_2 sg13g2_sdfrbpq_1 sg13g2_sdfrbpq_2
              sg13g2_dlhq_1 sg13g2_dlhr_1 sg13g2_dlhrq_1 sg13g2_dllr_1 sg13g2_dllrq_1} {
    lappend avoid -dont_use $cell
}

# READ
read_liberty -lib $liberty
read_slang $source --top sram_seq -G SAE_FAST_HALVES=$sense_fast -G SAE_SLOW_HALVES=$sense_slow
hierarchy -check -top sram_seq

# SYNTHESIS
synth -top sram_seq -flatten
dfflibmap -liberty $liberty {*}$avoid
abc -D 700 -liberty $liberty {*}$avoid
opt_clean -purge

# TIES AND CLEAN-UP
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
file mkdir $build
tee -q -o $build/sram_seq.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $build/sram_seq.v
