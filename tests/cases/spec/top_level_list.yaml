# expect: file
- name: top_level_list
- resolution: 6
