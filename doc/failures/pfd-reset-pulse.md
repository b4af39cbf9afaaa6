# Short detector reset pulse

The reset overlap of up and dn was 35 ps, below the 40 ps floor. Longer and rvt devices in the delay inverter barely moved it, and a 2.5 fF load on the delay inverter set it to 45 to 91 ps over the corners.
