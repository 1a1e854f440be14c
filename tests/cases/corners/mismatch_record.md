# Mismatch and the recorded review runs

Written by `benches/mismatch.py --zero fs_cold --one sf_hot --samples 100 --chosen-samples 20 --core extracted` on 2026-12-24. The margin runs are the margin bench with the kit's mismatch models and seeds 1 to N (signoff sim), on the extracted core; the ripple runs are outside signoff (benches/blocks/run.py) with the same decks.
