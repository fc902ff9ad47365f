Bias block design notes
=======================

The bias block is not built yet. These notes hold the rules that its benches and
rows must keep, so that the schematic step starts from them. The circuit, pins and
budgets are those of the architecture plan (Bias block).

The amplifier it biases
-----------------------

Each channel's charge amplifier is a single-ended folded cascode with an NMOS
input device and a cascoded NMOS load. The four voltages that a channel slice
rebuilds go to these devices.

========  =====================================================================
Pin       Device of the channel's amplifier
========  =====================================================================
VBP       PMOS current source at the top of the folding branch, source on VDD
VBPC      PMOS cascode between the folding node and the output
VBNC      NMOS cascode of the load, between the output and the load source
VBN       NMOS current source at the bottom of the load, source on VSS
========  =====================================================================

The input device is an NMOS with its source on VSS and its drain on the folding
node. While the amplifier is reset its gate is tied to the output, and that is
the state the replica copies.

Replica bench
-------------

The ``replica`` bench hangs one replica on each channel's four pins. It is built
of kit devices of the amplifier's sizes: the PMOS source and cascode, the NMOS
cascode and source, and the input device with its gate on the output. The bench
prints the least VDS - VDSAT over the replica's five devices
(``replica.sat_margin_mv``, row ``replica_headroom``, at least 50 mV) and the
largest deviation of the PMOS source and NMOS source currents from the channel's
sink current times their stated ratios (``replica.current_err_pct``, row
``replica_current``, at most 10 %). Both rows hold at every corner, at -40, 27 and
125 C and at 3.0 and 5.5 V. The ratios and sizes are fixed with the hand analysis
in step 4 of the plan and stated here then.

A slice whose VBPC sits 0.4 V too high at 3.0 V and -40 C drives the replica's
PMOS source out of saturation, and the headroom row fails even though every sink
current is right.

Sink value
----------

The sink current is 2 uA at tt, 27 C and 3.3 V. Row ``sink_nominal`` holds each
channel's sink between 1.8 and 2.2 uA there, with the SINK pin at 1.2 V. The
other rows are ratios, so without it a block that sinks 1.2 uA everywhere would
pass.

Start-up benches
----------------

The ``dcsweep`` bench solves, besides the running-state operating point and the
sweeps of VDD up from 0 V and back down, an operating point from the
zero-current state (every core node at VSS or VDD by ``.nodeset``, chosen to hold
the core off) at each VDD from 3.0 to 5.5 V in 0.25 V steps, and takes the least
of all of them in ``min_ratio``. Sweeps alone start each step from the previous
solution, so a second stable state at 5.5 V and -40 C would never be visited.

The ``startup_stuck`` bench runs at the temperatures and supplies of the start-up
rows (-40, 27 and 125 C, 3.0 and 5.5 V) at every corner, not only at the corner's
own conditions.

Rows of our own
---------------

================  ====================================  ==========  ==========
Row               Figure                                Limit       Binding
================  ====================================  ==========  ==========
tempco_card       tempco_card.sink_dev_pct              max 15 %    yes
startup_stuck     startup_stuck.t90_stuck_us            max 20 us   yes
sink_nominal      sink.sink_ua                          1.8 to 2.2  yes
replica_headroom  replica.sat_margin_mv                 min 50 mV   yes
replica_current   replica.current_err_pct               max 10 %    yes
================  ====================================  ==========  ==========

All of them stand in the pending list until the block and its benches exist.
