# TSPC operating point at ff and -40 °C

The operating point of count_div2 came out NaN at ff and -40 °C, because a TSPC storage node has no conducting path while the clock is low. Every deck that holds a TSPC stage now sets `.options rshunt=1e10`, and the closed-loop deck also gives the dividers' storage nodes initial conditions.
