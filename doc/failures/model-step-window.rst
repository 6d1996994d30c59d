Step responses taken over five strobe periods
=============================================

The first data deck of the characterisation took each DQ and neighbour step over a window of five strobe periods,
with a quiet window ahead of them for the ripple that the clocked slicers leave on the CTLE output. Every step
response then started at -4.7 mV instead of 0, and the DQ step ended 20 mV below its settled level (scratch run of
``model/characterise.py`` at tt). The divider and demultiplexer repeat every four strobe periods, so a five-period
window saw a different ripple from the quiet one, and the difference stayed in every response. The windows are now
four strobe periods long, and the quiet window's ripple matches within 0.3 mV.
