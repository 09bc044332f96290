# ============================================================================
# synth_ctrl.tcl
# Yosys synthesis of the controller onto sky130_fd_sc_hd
# ============================================================================

yosys -import

# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------

proc env_or {name fallback} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $fallback
}

set pdk_root  [env_or PDK_ROOT /opt/pdk]
set liberty   "$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
set rtl       [env_or CTRL_RTL rtl/miyrin_ctrl.sv]
set netlist   [env_or CTRL_NETLIST build/rtl/miyrin_ctrl_gates.v]
set report    [env_or CTRL_REPORT build/rtl/miyrin_ctrl_synth.rpt]

# Low-power, probe and tap cells have no place in this block
set dont_use {
    *lpflow* *probe* *tapvpwrvgnd* *diode* *fill* *decap*
}
set dont_use_args {}
foreach pattern $dont_use {
    lappend dont_use_args -dont_use $pattern
}

# ----------------------------------------------------------------------------
# Read and elaborate
# ----------------------------------------------------------------------------

read_liberty -lib $liberty
read_slang --top miyrin_ctrl $rtl
hierarchy -check -top miyrin_ctrl

# ----------------------------------------------------------------------------
# Generic synthesis
# ----------------------------------------------------------------------------

synth -top miyrin_ctrl -flatten
opt -purge

# ----------------------------------------------------------------------------
# Technology mapping
# ----------------------------------------------------------------------------

dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
opt_clean -purge

hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge

# ----------------------------------------------------------------------------
# Reports and netlist
# ----------------------------------------------------------------------------

check -assert
tee -o $report stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $netlist
