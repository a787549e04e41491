Design notes
============

Each note records a design failure met while building the macro, with its
cause and the fix that was made.

Loop scaling
------------

SQNR read 55 dB on an ideal loop
   The first behavioural run of the phase table gave 55 dB in band, against
   90 dB from the field library's simulation of the same noise transfer
   function. The loop was right. The measurement used a rectangular window, and
   a record whose bit count differs by two between +1 and -1 leaks a flat floor
   about 78 dB below the tone into every bin, because the shaped error does not
   vanish at the record's ends. The SNDR measurement now uses a periodic Hann
   window and counts the tone's three main-lobe bins as signal. The same run then
   gives 89.6 dB.

Simulation time
---------------

PSP devices cost about 12 us per Newton iteration
   A 40-stage inverter chain at 16 MHz took 29 s for 1 us (30 246 iterations,
   80 transistors), which is about 12 us per transistor per iteration with the
   kit's PSP 103 models. A whole-circuit run of several hundred transistors over
   220 clock cycles therefore takes tens of minutes on one thread. Every bench
   saves only the vectors its post script reads, and device counts in switch
   drivers and logic are kept low.
