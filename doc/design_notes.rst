Design notes
============

Failures met while the first cut was brought up, each with its cause and fix. Every figure here
comes from the schematic, in a ``signoff sim signoff/lna.toml`` run at the corner named beside it
(and of the bench named, where one is), made while the first cut was brought up; the last
paragraph also cites the clean-clone sign-off run of the README.

Gate resistance of the RF devices
---------------------------------

The input pair first drawn as one device a side showed a real input impedance 40 ohm too high
(tt). With ``rfmode=1`` the kit adds a gate resistance offset of 40 ohm (``rgo``) to every instance,
whatever its finger count. M1 is therefore repeated as nine instances of eight fingers a side,
which leaves about 4.4 ohm, and the cascode sections as two instances each.

Transient run time
------------------

The function bench first ran with a 5 ps print step. ngspice takes the print step as the largest
time step, so 1 us took 206,000 steps and more than six minutes. With a 1 ns print step the
truncation error control keeps the step small only while the tone is on, and the whole bench
takes about 10,000 steps (``function``, tt). The transient gain then lies 0.3 dB under the AC
gain (``function`` against ``ac``, tt). The number of RF instances (each with its
non-quasi-static network) was cut from 75 to 37 for the same reason.

Input-device headroom
---------------------

The first cut, with a 72 um input device and a 72 um cascode, left 0.19 V across M1 in
low-current mode (``power``, fast_cold), below the 0.2 V of the ``vds_m1_min`` row. M3 sits
about 60 mV higher in gate-source voltage than M1 because of its body effect, and widening Rk
alone pushed the iref pin to 1.04 V (slow_cold), beyond the reach of a PMOS mirror on 1.08 V.
The input device was doubled to 144 um and the cascode to 288 um (with its replica), which
brings the gate of M3 below that of M1, and Rk was then set for about 0.2 V.

Reference compliance
--------------------

The bench reference mirror with 4 um PMOS devices gave only 83 uA into the iref pin at 0.88 V
(slow_cold). It was widened to 320 um with 2 um length. At slow_cold the pin still sits at
0.92 V, within about 0.16 V of the 1.08 V supply (``startup``, slow_cold, clean-clone sign-off
run), where the mirror delivers about 97 uA (``power``, slow_cold, same run); ``core_per_iref``
and the power figures are taken with that current.

Output balun in the S-parameter bench
-------------------------------------

An ideal balun with a grounded centre tap held the outputs at 0 V DC. The output balun is now
DC blocked.

Start-up measurement
--------------------

Two faults of the start-up measurement itself were found on the first run. A sample that fell on
the rising edge of the final window's gate opened a second check window, so a window's kind is
now read at its middle. The overshoot was first taken against the supply pin while it ramps,
which counts every bias that exists before the supply, so it is taken against the settled
supply.
