Sampler stress, attempt 4
=========================

:Row: sampler_stress (at most 1.32 V at every corner)
:Bench: ``sampler_settle``, every terminal pair of every sampler device written from the netlist (``python3 -m hibsar.stress``), bulk included
:Figure: 1.373 V at the fast corner with the schematic array, 1.364 V with the extracted array (clean-clone CI run of commit 886b975), missed; 1.283 V at tt and 1.271 V at slow, met

On the design of attempt 3 the full pair list read 1.813 V at the fast corner, from the cascode's drain (the boosted gate) to its bulk on ground. ``xstart`` and ``xcascode`` were moved into the isolated well on cb. The worst pair was then ``xoff``'s drain to bulk, with release kicked 53 mV above vdd by the cascode, and with the extracted array ``xtrackonn``'s drain to its source and bulk. The plate error was unchanged (37.9 uV at fast, 22.6 uV at slow).
