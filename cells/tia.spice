.subckt tia vdd vss iref ina inb outa outb fba fbb ocl_en imon
xamp vdd vss iref ina inb outa outb pocl tia_amp
xfeedback ina inb fba fbb vss tia_feedback
xocl vdd vss outa outb ina inb ocl_en imon pocl tia_ocl
.ends tia
