.. ---------------------------------------------------------------------------
.. failures.rst    design and bench failures met on the way
.. ---------------------------------------------------------------------------

=============================
hostside-cml-tx failure notes
=============================

Each note gives the symptom, its cause, the fix and the run that showed it.

1. Benches
==========

1.1 Word source bits reversed
-----------------------------

:Symptom: A word source that drove 8'h01 raised the pin of bit 7, not bit 0.
:Cause: d_cosim maps the first net of a vector port to the most significant
        bit of the Verilog vector.
:Fix: The lane bench lists the word nets from bit 7 down to bit 0.
:Run: ngspice d_cosim trial of the word source alone, constant word, typical.

1.2 Second VVP in one run
-------------------------

:Symptom: ngspice stopped with a segmentation fault after "This VVP
          simulation has already run and can not be reused".
:Cause: Icarus' simulation engine is loaded once a process, so two d_cosim
        instances with ``simulation="ivlng"`` cannot share a run.
:Fix: The behavioural lane instantiates the bench word source inside its
      Verilog serialiser, so that run holds one VVP. The transistor lane has
      only the word source.
:Run: ``make lane-behavioural`` at typical.
