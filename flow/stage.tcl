# noaburst controller parasitics and derate for each flow step

source $::env(PLATFORM_DIR)/setRC.tcl
source $::env(FLOW_SOURCE)/derate.tcl
