.. ----------------------------------------------------------------------------
.. mismatch.rst  output spread of each mismatch group
.. ----------------------------------------------------------------------------

Output spread by mismatch group
===============================

.. mismatch table begins

.. mismatch table ends
