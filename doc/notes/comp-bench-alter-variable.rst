Comparator bench source names
=============================

The comparator bench selects the sinks and the toggle source of the pair under test by name, from control variables. The first version stepped the toggle with ``alter @$toggle[pulse] = [ ... ]``. ngspice substitutes no variable inside the ``@`` form and ignores the line without an error, so the toggle stayed idle, the output never changed in the timing runs, and the decision-time measures failed at tt. The bench now writes ``alter $toggle pulse = [ ... ]``, which ngspice substitutes, and the search alters the sinks with ``alter $sink_p dc = ...`` in the same way.
