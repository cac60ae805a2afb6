# LMS: a hold on each polarity's own vote never ends

The other loops (c-1, c+1 and h1) were first held until dlev's vote had changed sign within the blocks of each polarity on its own. With h1 at its reset of 0 and the first post-cursor 10 to 20 steps, dlev settles between the two levels, the ones after a one and the ones after a zero. Every block of the +h1 polarity then votes up and every block of the -h1 polarity votes down, so neither polarity's vote ever changes sign. On `model/params/typical_16db.txt` and `slow_16db.txt` the loops never started, c-1, c+1 and h1 stayed at 0, the lock check failed twice and both bring-ups ended in code 15 (logic bench, RTL of commit e273ede with only that rule changed).

The hold now ends once dlev's vote has changed sign from one block to the next, once at a block of each polarity. While dlev is still coming down from `swing` every vote has the same sign and the loops wait. Once it has reached the main cursor its votes alternate, and h1 is the loop that then separates the two levels.
