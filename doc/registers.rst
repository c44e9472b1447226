Registers
=========

The register block of ``navduo_logic`` sits in the ``clk_word`` domain. Every
register is 32 bits wide at a byte address that is a multiple of 4. A write
takes effect at the rising edge of ``clk_word`` on which ``reg_we`` is
asserted. Reads are one cycle late: at every rising edge of ``clk_word``,
``reg_rdata`` is loaded with the register that ``reg_addr`` selects at that
edge, as it stood before the edge. Unused bits and unmapped addresses read
as 0, and writes to them are ignored. No read has a side effect.

Register map
------------

=======  ================  ======  ==============  =========================================
Address  Name              Access  Reset value     Contents
=======  ================  ======  ==============  =========================================
0x00     ``CONTROL``       RW      0x0000_0010     start, idle request, payload select,
                                                   restart, tap adaptation
0x04     ``STATUS``        RO      0x0000_0000     state, fail cause, lock flags, failed
                                                   adaptation, phase pass mask
0x08     ``CODES``         RO      0x0000_0010     every code as driven on the ports
0x0C     ``ECHO_LAG``      RW      0x0000_0009     echo latency of the hybrid correlation
0x10     ``OVERRIDE``      RW      0x0000_0000     enable and value of each calibrated code
0x14     ``POST_TAPS``     RW      0x0000_0002     post-cursor segments without adaptation
0x18     ``ERRORS``        RW      0x0000_0000     PRBS7 errors, any write clears
0x1C     ``TIMEOUT_CAL``   RW      0x1000_0800     time-outs of OFFSET and HYBRID
0x20     ``TIMEOUT_LINK``  RW      0x0800_2000     time-outs of WAIT_BACK and TRAIN
0x24     ``TIMEOUT_TAPS``  RW      0x0000_0800     time-out of TAPS
=======  ================  ======  ==============  =========================================

The reset values of ``POST_TAPS`` and ``ECHO_LAG`` come from the localparams
``POST_TAPS_RESET`` and ``ECHO_LAG_RESET`` in ``rtl/navduo_pkg.sv``.

CONTROL (0x00)
--------------

=====  ===========  ======  ===============================================
Bits   Field        Access  Meaning
=====  ===========  ======  ===============================================
0      ``start``    W1      leaves RESET for BIAS, or FAIL for LINK_RESET;
                            ignored in other states, reads as 0
1      ``idle``     RW      1 requests IDLE, 0 leaves it
2      ``payload``  RW      1 sends ``tx_word`` in RUN and IDLE instead of
                            PRBS31
3      ``restart``  W1      from any state but RESET, goes to LINK_RESET;
                            in RESET it acts as ``start``; reads as 0
4      ``adapt``    RW      1 adds TAPS after TRAIN, which sets post_taps
                            from the far end's reports; reset value 1
=====  ===========  ======  ===============================================

CONTROL is written whole, so a host that starts the link writes
``start`` together with ``adapt`` (0x11) to keep the adaptation on.

``idle`` is a level. The sequencer moves from RUN to IDLE while it is 1 and
back to RUN when it is 0, and it has no effect in other states, so a 1
written early takes the link to IDLE as soon as it reaches RUN.

STATUS (0x04)
-------------

=======  ================  ==================================================
Bits     Field             Meaning
=======  ================  ==================================================
3:0      ``state``         sequencer state, as on the ``state`` port
7:4      ``cause``         fail cause, kept from FAIL until the next start
11:8     ``fail_state``    the state that ended in FAIL
12       ``back_lock``     the PRBS7 checker holds lock (32 decisions
                           without error)
13       ``rx_valid``      payload is being delivered, as on ``rx_valid``
14       ``adapt_failed``  the last TAPS kept the POST_TAPS value, because
                           the far end sent no reports, seven taps were not
                           measured by the last frame, or TAPS timed out;
                           cleared by the next start
23:16    ``pass_mask``     phases that passed in TRAIN, bit k for phase k
=======  ================  ==================================================

CODES (0x08)
------------

=====  =============  ==========================================================
Bits   Field          Meaning
=====  =============  ==========================================================
4:0    ``hyb_code``   hybrid trim, 16 at mid scale
13:8   ``ofs_code``   slicer trim, sign and magnitude, bit 13 is the sign
                      (1 = negative)
18:16  ``phase_sel``  slicer clock phase
22:20  ``post_taps``  post-cursor segments in use: the adapted tap after a
                      TAPS that measured every tap, else POST_TAPS
=====  =============  ==========================================================

ECHO_LAG (0x0C)
---------------

Bits 5:0 hold the echo latency L in UI (0 to 63). In HYBRID each decision
sampled at UI s is correlated with the forward bits of UI s − L − 7 to
s − L, where the sampling UI of a decision taken in 2 GHz cycle c is
8c + ``phase_sel``, and the bit that ``d2g[k]`` holds during cycle c is
UI 8c + k.

OVERRIDE (0x10)
---------------

=====  =============  ===================================================
Bits   Field          Meaning
=====  =============  ===================================================
4:0    ``hyb_val``    hyb_code while ``hyb_en`` is 1
7      ``hyb_en``     holds hyb_code at ``hyb_val`` and skips HYBRID
13:8   ``ofs_val``    ofs_code while ``ofs_en`` is 1 (port encoding)
15     ``ofs_en``     holds ofs_code at ``ofs_val`` and skips OFFSET
18:16  ``phase_val``  phase_sel while ``phase_en`` is 1
23     ``phase_en``   holds phase_sel at ``phase_val``; WAIT_BACK stays
                      on that phase and TRAIN is skipped
=====  =============  ===================================================

A code keeps the override value after its enable is cleared, until its
calibration runs again. An override written during its own calibration
ends that calibration at the next word.

POST_TAPS (0x14)
----------------

Bits 2:0 set the post-cursor segments of the driver, 0 to 6. A write of 7
is stored as 6. With ``adapt`` at 0, or after a TAPS that set
``adapt_failed``, this value drives ``post_taps``. After a TAPS that measured
every tap the adapted tap drives the port until the next start, and this
register still reads the value written. The adaptation compares every tap
against this value and moves off it only for a gain of two figure steps.

ERRORS (0x18)
-------------

Bits 15:0 count the decisions that the PRBS7 checker found wrong while it
held lock, saturating at 65535, one word clock after the word that carried
them. A write of any value clears the count.

TIMEOUT_CAL (0x1C), TIMEOUT_LINK (0x20) and TIMEOUT_TAPS (0x24)
---------------------------------------------------------------

==============  ======  ===================  ===============
Register        Bits    Field                Reset value
==============  ======  ===================  ===============
TIMEOUT_CAL     15:0    ``offset_words``     2048
TIMEOUT_CAL     31:16   ``hybrid_words``     4096
TIMEOUT_LINK    15:0    ``wait_back_words``  8192
TIMEOUT_LINK    31:16   ``train_words``      2048
TIMEOUT_TAPS    15:0    ``taps_words``       2048
==============  ======  ===================  ===============

A state that has not ended after this many words goes to FAIL. A value of
0 fails at the end of the first word. TAPS is the exception: at its
time-out the link goes to RUN on the POST_TAPS value and sets
``adapt_failed``.

State encoding
--------------

=====  ===============
Code   State
=====  ===============
0      RESET
1      BIAS
2      LINK_RESET
3      OFFSET
4      FORWARD_ON
5      HYBRID
6      WAIT_BACK
7      TRAIN
8      RUN
9      IDLE
10     FAIL
11     TAPS
=====  ===============

Fail causes
-----------

=====  ====================  =============================================
Code   Cause                 Raised when
=====  ====================  =============================================
0      ``none``              not in FAIL
1      ``offset_range``      the offset code at −31 or +31 must step further
2      ``hybrid_range``      hyb_code at 0 or 31 must step further
3      ``no_back_channel``   WAIT_BACK time-out
4      ``no_phase``          TRAIN found no passing phase
5      ``offset_timeout``    OFFSET time-out
6      ``hybrid_timeout``    HYBRID time-out
7      ``train_timeout``     TRAIN time-out
=====  ====================  =============================================
