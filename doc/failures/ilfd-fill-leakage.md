# Leaking rail fill

Off devices placed across the divider's starving positions, to give its virtual rails the capacitance of the fins they lack, leaked into every edge at 110 °C and moved the ss tracking at band 0 and 0.50·VDD from +7.4% to +9.1% (nominal circuit, benches/ilfd_tracking.sp). The fill devices now have source and drain on the rail they load.
