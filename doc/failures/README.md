# Design failures

One note for each failure met while building the converter, with its cause and fix:

| Note | Block |
|---|---|
| [collector-threshold](collector-threshold.md) | squarer |
| [pair-length-bin](pair-length-bin.md) | squarer |
| [combiner-sink-drain](combiner-sink-drain.md) | combiner |
| [pcas-level](pcas-level.md) | bias |
| [mirror-mismatch](mirror-mismatch.md) | squarer, combiner |
| [wake-collector-gates](wake-collector-gates.md) | combiner |
| [ladder-replica-tracking](ladder-replica-tracking.md) | ladder |
| [ladder-servo-sense](ladder-servo-sense.md) | ladder |
| [ladder-follower-headroom](ladder-follower-headroom.md) | ladder |
| [ladder-wake](ladder-wake.md) | ladder |
| [ladder-noref](ladder-noref.md) | ladder |
| [converter-hot-headroom](converter-hot-headroom.md) | squarer, ladder |
| [converter-voltage-scale](converter-voltage-scale.md) | ladder, squarer |
| [output-level](output-level.md) | squarer |
| [feedback-unit-wake](feedback-unit-wake.md) | squarer, combiner |
| [servo-rail](servo-rail.md) | ladder |
| [model-square-law-edge](model-square-law-edge.md) | model |
| [clamp-tap-hot](clamp-tap-hot.md) | ladder |
| [wake-output-spike](wake-output-spike.md) | combiner |
| [low-end-mismatch](low-end-mismatch.md) | squarer, combiner, ladder |
| [replica-feed-density](replica-feed-density.md) | ladder |
| [collector-area-wake](collector-area-wake.md) | squarer, combiner |
| [follower-area-wake](follower-area-wake.md) | ladder |
| [scale-reference-level](scale-reference-level.md) | bias |
| [bias-wake-kick](bias-wake-kick.md) | bias |
| [servo-zero-reslow](servo-zero-reslow.md) | ladder |
| [string-supply-path](string-supply-path.md) | ladder |
| [string-tap-impedance](string-tap-impedance.md) | ladder |
| [combiner-sum-coupling](combiner-sum-coupling.md) | combiner |
| [bias-finger-bin](bias-finger-bin.md) | bias |
| [ladder-drawn-wake](ladder-drawn-wake.md) | ladder |
| [string-gate-coupling](string-gate-coupling.md) | ladder |
| [wake-window-length](wake-window-length.md) | bias |
| [wake-shunt-cap](wake-shunt-cap.md) | ladder |
| [wake-presets](wake-presets.md) | ladder, bias |
| [window-redraw](window-redraw.md) | window, bias |
| [collector-gate-drift](collector-gate-drift.md) | window, squarer |
| [servo-zero-cold-reshigh](servo-zero-cold-reshigh.md) | ladder |
| [servo-charge-sleep](servo-charge-sleep.md) | window, ladder |
