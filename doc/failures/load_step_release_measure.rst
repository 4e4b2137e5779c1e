.. ----------------------------------------------------------------------------
.. load_step_release_measure.rst  release time measured on a crossing
.. ----------------------------------------------------------------------------

Release time measured on a crossing
===================================

The release time of the ``load_step`` testbench was first a measure of the last fall through
5 mV over the no-load level. At ff_hot with the clamp the output never rises that far after
the 50 to 0 mA edge (its peak is 0.2 mV under the no-load level), so the measure found nothing
and voided every figure of the run. The last sample outside the 5 mV band is now found from
the vectors, which cannot fail.
