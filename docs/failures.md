# Design failures

Each entry is a failure met in simulation, its cause and the fix that is now in the design. The
figures of a failed size come from `signoff sim` runs of that size, which were not kept; the figures
of the fix come from `signoff run signoff/yelta.toml` on commit 2845313.

## Offset from the gate current of MP5

The first cut (Uin 80/2 um, Up 80/8 um) read up to -112 uV of systematic input offset at ff_hot
once stage 2 grew and the input devices were lengthened, against a limit of 50 uV. The cause is gate
tunnelling current. The MP5 units (N Up of gate area on O1) draw about 4.4 nA at tt, while D1 carries
only the gates of MP3 and MP4, so the difference flows into O1 and reads as input offset. The fix is a
smaller load unit at the same W/L (Up = 60/6 um), whose channel-length residue, of the opposite sign,
largely cancels the gate-current term. The offset is now 12.5 uV at ff_hot and 0.75 uV at tt. The
plan's rule of L >= 8 um for Up no longer applies.

## Low first-stage gain

With Uin at 80/2 um the input devices reach gm/gds of about 29, so the first stage gave A1 = 15 and
the open-loop gain was about 65 dB. Lengthening the input devices to 100/8 um raised A1 to 20.5 at tt
(loop bench) and the open-loop gain to 67.9 dB at tt.

## Low input-device VDS at fs_hot

The 80/2 um inputs in deep weak inversion left only 191 mV of drain-source voltage at fs_hot
(1.08 V, 85 C). At W/L = 12.5 (100/8 um) the higher VGS gives 216 mV (offset bench).

## Stage 2 too wide for its gate current

A stage 2 of N = 12 half-circuit copies (for more open-loop gain) read -42 uV of systematic offset at
ff_hot: every Up of MP5 adds gate current into O1 that the diode side does not see. N = 8 reads 12.5
uV there, with 69.6 dB of open-loop gain at ss_cold, so the design keeps N = 8 as the plan has it.
