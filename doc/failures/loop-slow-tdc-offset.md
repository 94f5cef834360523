# Lock on transistors missed by 0.57 ps at slow

In the local run of .ci/run the loop bench's settling run gave 20.57 ps at slow against the 20 ps limit
(tt 14.4 ps, fast 10.4 ps). The last four 16-cycle means were 13.6, 20.6, 10.4 and 0.3 ps, so they sit
about 10 ps late on average, with the MASH's own scatter of up to about 16 ps on top.

The loop settles to the TDC's zero, not the PFD's, and the TDC's offset sweep reads -19.6 ps at zero
offset at slow (-7.9 ps at tt, +1.8 ps at fast). That offset is the likely cause and is not fixed yet;
lock_corners stays in signoff/pending with this figure.
