# ------------------------------------------------------------------------------------------------
# sta.tcl  the routed logic's worst setup and hold slack, each corner and clock
# ------------------------------------------------------------------------------------------------
# openroad -exit -no_init flow/sta.tcl, with POWCAL_ODB (the routed database), POWCAL_SPEF (its
# extraction), POWCAL_SDC and PLATFORM_DIR set. Prints one line a corner, check and clock:
#   slack setup|hold CORNER CLOCK NS ENDPOINTS
# and "sta done" at its end; a clock with no timed endpoint at a corner is printed with slack none.

set plat $::env(PLATFORM_DIR)
define_corners slow fast
read_liberty -corner slow $plat/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $plat/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $::env(POWCAL_ODB)
read_sdc $::env(POWCAL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(POWCAL_SPEF)

foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    foreach clock [all_clocks] {
      set name [get_name $clock]
      set worst ""
      set count 0
      foreach end [find_timing_paths -path_delay $delay -corner $corner -group_path_count 100000 \
                       -endpoint_path_count 1 -unique_paths_to_endpoint] {
        set target [$end target_clk]
        if { $target == "NULL" || [get_name $target] != $name } { continue }
        incr count
        set slack [$end slack]
        if { $worst == "" || $slack < $worst } { set worst $slack }
      }
      if { $worst == "" } {
        puts "slack $check $corner $name none 0"
      } else {
        puts [format "slack %s %s %s %.4f %d" $check $corner $name [expr {$worst * 1e9}] $count]
      }
    }
  }
}
puts "sta done"
