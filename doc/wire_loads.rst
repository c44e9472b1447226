Wire loads
==========

Nothing analog is drawn on ASAP7, so the slice carries estimated wire loads
in place of extracted ones. Every internal net of every block has a
capacitor of ``cwire`` to ground, 0.15 fF times ``cscale`` times
``wireload``, where ``wireload`` is 1 in every bench of the sign-off. This
page reports how the slice's margins move when every wire load doubles.

``make wireload`` (``bench/wireload.py``) sets ``wireload`` to 2 at tt, ss
and ff. At each corner it runs the lane twice at the doubled load: once on
the codes that the logic finds again on block benches at the doubled load,
and once on the codes that it finds at the normal load, so that the two
show what retraining buys. It then runs the model's block benches at the
normal load, doubles one group of them at a time, and sweeps the wire load
of all of them from 0.5 to 3.

Runs
----

RUNS

Lanes
-----

LANES

Blocks one at a time
--------------------

BLOCKS

Margin against wire load
------------------------

CURVE

.. image:: img/wire_load_margin.png
