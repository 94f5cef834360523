# Output buffer swing at the fast corner

With 62 ohm loads the output buffer bench (3.7 GHz, 150 fF a side, 300 mV peak input a side) gave 280 mV peak differential at the fast corner, against 303 mV typical and 340 mV slow. The swing follows the load resistors, and the rppd sheet resistance of the bcs corner is about 10% low.

The loads are now 67 ohm, which gives 302 mV at the fast corner, 326 mV typical and 364 mV slow.
