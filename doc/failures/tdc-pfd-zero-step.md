# PFD step around zero offset

The first PFD had a plain two-input NAND as its coincidence detector and no delay between that NAND and the reset gate. In the PFD check at tt (1 kohm drive, 40 fF on up and dn, offsets of -300 to +300 ps), the difference of the up and dn pulse areas came out 10 ps larger than the offset for every offset of 100 ps or more, either sign, and only 3.7 ps larger at 20 ps. That is a step of about 20 ps across zero, which the sigma-delta loop would turn straight into a mean error near lock.

Two causes were found. The NAND's upper and lower inputs see different Miller loads, so the ref and div set paths differed by a few picoseconds. The reset also arrived while the later side's q was still rising through its series PMOS, so that side was cleared earlier than the other. The NAND now has two stacks with the inputs in swapped order, the q NOR pull-up is wider, and two inverters delay the reset. The same check then gave an area difference within 4.3 ps of the offset at every point, with the same sign either side of zero. The cost is an up and dn overlap of about 230 ps at tt, against the 150 ps aimed for.
